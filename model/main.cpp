#include "commands.hpp"

#include <cstring>
#include <iostream>

namespace {

int usage()
{
    std::cerr << "usage: ilmora model DIR [--phase-ps P]\n"
                 "       ilmora trim DIR\n"
                 "       ilmora lane DIR\n"
                 "       ilmora logic DIR\n"
                 "       ilmora detector DIR\n";
    return 2;
}

}

int main(int argc, char** argv)
{
    if (argc < 3)
        return usage();
    std::string command = argv[1];
    std::string folder = argv[2];

    try {
        if (command == "model") {
            ModelOptions options;
            for (int i = 3; i < argc; ++i) {
                if (std::strcmp(argv[i], "--phase-ps") == 0 && i + 1 < argc)
                    options.phase = parse_number(argv[++i], "--phase-ps") * picosecond;
                else
                    return usage();
            }
            ModelResult result = run_model(folder, options);
            report_model(result, std::cout);
            write_model_files(folder, result);
        } else if (command == "trim" && argc == 3) {
            TrimResult result = run_trim(folder);
            report_trim(result, std::cout);
            write_trim_codes(folder, result);
        } else if (command == "lane" && argc == 3) {
            LaneResult result = run_lane(folder);
            report_lane(result, std::cout);
            write_lane_bits(folder, result);
        } else if (command == "detector" && argc == 3) {
            report_detector(run_detector(folder), std::cout);
        } else if (command == "logic" && argc == 3) {
            std::vector<LogicCase> cases = run_logic_bench(folder, std::cout);
            report_logic(cases, std::cout);
        } else {
            return usage();
        }
    } catch (const std::exception& failure) {
        std::cerr << "ilmora " << command << ": " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
