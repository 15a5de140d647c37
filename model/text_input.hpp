#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double parse_number(const std::string& token, const std::string& where);

// Values are kept as text and parsed when asked for, so a file may carry text entries that
// nothing here reads, while a garbled number that is read still fails.
struct NamedValues {
    std::string source;
    std::map<std::string, std::string> values;
    std::map<std::string, std::size_t> lines;

    bool has(const std::string& name) const { return values.count(name) != 0; }
    double get(const std::string& name) const;
    long get_integer(const std::string& name) const;
};

// "name = value" lines, skipping blank and '#' lines
NamedValues read_named_values(const std::string& path);

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
    const std::vector<double>& column(const std::string& name) const;
};

// one header line of column names, then rows of numbers
Table read_table_with_header(const std::string& path);

// rows of numbers only, after '#' comment lines
Table read_table_without_header(const std::string& path, const std::vector<std::string>& names);

void require_increasing(const std::vector<double>& time, const std::string& where);
