// ------------------------------------------------------------------------------
// test_main.cpp   Runner for the bhiclk_meas unit tests
// ------------------------------------------------------------------------------
#include "test_support.h"

#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>
#include <string>

int main(int argc, char** argv)
{
    // Scratch folder
    std::string directory;
    if (argc > 1) {
        directory = argv[1];
        std::error_code error;
        std::filesystem::create_directories(directory, error);
        if (error) {
            std::cerr << "meas_test: cannot create " << directory << "\n";
            return 2;
        }
    } else {
        std::string pattern = (std::filesystem::temp_directory_path() / "meas_test.XXXXXX").string();
        if (!mkdtemp(pattern.data())) {
            std::cerr << "meas_test: cannot create a temporary folder\n";
            return 2;
        }
        directory = pattern;
    }
    test::set_scratch(directory);

    // Cases
    int passed = 0, failed = 0;
    for (const auto& [name, body] : test::cases()) {
        try {
            body();
            std::cout << "pass  " << name << "\n";
            ++passed;
        } catch (const std::exception& error) {
            std::cout << "FAIL  " << name << ": " << error.what() << "\n";
            ++failed;
        }
    }

    if (argc <= 1)
        std::filesystem::remove_all(directory);

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}
