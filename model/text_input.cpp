#include "text_input.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError("cannot open " + path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    if (file.bad())
        throw InputError("read error on " + path);
    return lines;
}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool is_blank_or_comment(const std::string& line)
{
    auto first = line.find_first_not_of(" \t");
    return first == std::string::npos || line[first] == '#';
}

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t");
    return text.substr(first, last - first + 1);
}

bool looks_numeric(const std::string& token)
{
    char* end = nullptr;
    std::strtod(token.c_str(), &end);
    return end != token.c_str() && *end == '\0';
}

void read_rows(Table& table, const std::vector<std::string>& lines, std::size_t first_line)
{
    table.columns.assign(table.names.size(), {});
    for (std::size_t i = first_line; i < lines.size(); ++i) {
        if (is_blank_or_comment(lines[i]))
            continue;
        auto words = split_words(lines[i]);
        std::string where = table.source + " line " + std::to_string(i + 1);
        if (words.size() != table.names.size())
            throw InputError(where + " has " + std::to_string(words.size()) + " fields, expected " +
                             std::to_string(table.names.size()));
        for (std::size_t c = 0; c < words.size(); ++c)
            table.columns[c].push_back(parse_number(words[c], where));
    }
    if (table.rows() == 0)
        throw InputError(table.source + " holds no data rows");
}

}

double parse_number(const std::string& token, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (token.empty() || end == token.c_str() || *end != '\0' || !std::isfinite(value))
        throw InputError(where + ": garbled number '" + token + "'");
    return value;
}

double NamedValues::get(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end())
        throw InputError(source + " lacks " + name);
    return parse_number(found->second, source + " line " + std::to_string(lines.at(name)));
}

long NamedValues::get_integer(const std::string& name) const
{
    double value = get(name);
    if (value != std::floor(value) || std::fabs(value) > 1e15)
        throw InputError(source + ": " + name + " must be an integer");
    return static_cast<long>(value);
}

NamedValues read_named_values(const std::string& path)
{
    auto lines = read_lines(path);
    NamedValues named;
    named.source = path;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (is_blank_or_comment(lines[i]))
            continue;
        std::string where = path + " line " + std::to_string(i + 1);
        auto equals = lines[i].find('=');
        if (equals == std::string::npos)
            throw InputError(where + " has no equals sign between a name and a value");
        std::string name = trim(lines[i].substr(0, equals));
        std::string value = trim(lines[i].substr(equals + 1));
        if (name.empty() || split_words(name).size() != 1)
            throw InputError(where + " has no single name before '='");
        if (named.has(name))
            throw InputError(where + " repeats " + name);
        named.values[name] = value;
        named.lines[name] = i + 1;
    }
    if (named.values.empty())
        throw InputError(path + " holds no name = value lines");
    return named;
}

const std::vector<double>& Table::column(const std::string& name) const
{
    for (std::size_t c = 0; c < names.size(); ++c)
        if (names[c] == name)
            return columns[c];
    throw InputError(source + " lacks column " + name);
}

Table read_table_with_header(const std::string& path)
{
    auto lines = read_lines(path);
    Table table;
    table.source = path;

    std::size_t header = 0;
    while (header < lines.size() && is_blank_or_comment(lines[header]))
        ++header;
    if (header == lines.size())
        throw InputError(path + " is empty");

    table.names = split_words(lines[header]);
    for (std::size_t c = 0; c < table.names.size(); ++c) {
        if (looks_numeric(table.names[c]))
            throw InputError(path + " has no header line of column names");
        for (std::size_t other = 0; other < c; ++other)
            if (table.names[other] == table.names[c])
                throw InputError(path + " repeats column " + table.names[c]);
    }

    read_rows(table, lines, header + 1);
    return table;
}

Table read_table_without_header(const std::string& path, const std::vector<std::string>& names)
{
    auto lines = read_lines(path);
    Table table;
    table.source = path;
    table.names = names;
    read_rows(table, lines, 0);
    return table;
}

void require_increasing(const std::vector<double>& time, const std::string& where)
{
    for (std::size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1]))
            throw InputError(where + ": time does not increase at row " + std::to_string(i + 1));
}
