// ----------------------------------------------------------------------------
// scratch_folder.hpp  unique temporary folder for one test
// ----------------------------------------------------------------------------
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <system_error>
#include <vector>

namespace test_files {

// A new folder under the system's temporary folder, made by mkdtemp so that
// tests run side by side never share a file. It is removed, with what it
// holds, when the object goes out of scope.
class ScratchFolder {
public:
    explicit ScratchFolder(const std::string& label) {
        const auto pattern = std::filesystem::temp_directory_path() / (label + "_XXXXXX");
        std::string text = pattern.string();
        std::vector<char> name(text.begin(), text.end());
        name.push_back('\0');
        if (mkdtemp(name.data()) == nullptr) throw std::runtime_error("cannot make a folder like " + text);
        root_ = name.data();
    }

    ~ScratchFolder() {
        std::error_code ignored;
        std::filesystem::remove_all(root_, ignored);
    }

    ScratchFolder(const ScratchFolder&) = delete;
    ScratchFolder& operator=(const ScratchFolder&) = delete;

    std::string path(const std::string& name) const { return (root_ / name).string(); }

    // writes text to a file of the folder and returns its path
    std::string write(const std::string& name, const std::string& text) const {
        const std::string file = path(name);
        std::ofstream stream(file);
        stream << text;
        stream.close();
        if (!stream) throw std::runtime_error("cannot write " + file);
        return file;
    }

private:
    std::filesystem::path root_;
};

}  // namespace test_files
