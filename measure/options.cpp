// ----------------------------------------------------------------------------
// options.cpp  command-line options and figure printing for tools
// ----------------------------------------------------------------------------
#include "options.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

namespace measure {

Options::Options(int argc, const char* const* argv, const std::vector<std::string>& allowed) {
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.size() < 3 || word.compare(0, 2, "--") != 0)
            throw std::runtime_error("expected an option --name, got '" + word + "'");
        const std::string name = word.substr(2);
        if (std::find(allowed.begin(), allowed.end(), name) == allowed.end())
            throw std::runtime_error("unknown option " + word);
        if (i + 1 >= argc || std::string(argv[i + 1]).compare(0, 2, "--") == 0)
            throw std::runtime_error("option " + word + " has no value");
        given_.emplace_back(name, argv[++i]);
    }
}

bool Options::has(const std::string& name) const {
    return std::any_of(given_.begin(), given_.end(), [&](const auto& pair) { return pair.first == name; });
}

std::vector<std::string> Options::texts(const std::string& name) const {
    std::vector<std::string> values;
    for (const auto& pair : given_)
        if (pair.first == name) values.push_back(pair.second);
    return values;
}

std::string Options::text(const std::string& name) const {
    const auto values = texts(name);
    if (values.empty()) throw std::runtime_error("option --" + name + " is missing");
    if (values.size() > 1) throw std::runtime_error("option --" + name + " is given more than once");
    return values.front();
}

std::string Options::text(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const {
    return parse_number(text(name), "--" + name);
}

double Options::number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const {
    return parse_integer(text(name), "--" + name);
}

long Options::integer(const std::string& name, long fallback) const {
    return has(name) ? integer(name) : fallback;
}

double parse_number(const std::string& text, const std::string& what) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

long parse_integer(const std::string& text, const std::string& what) {
    errno = 0;
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || end == text.c_str() || *end != '\0' || errno == ERANGE)
        throw std::runtime_error(what + ": '" + text + "' is not a whole number");
    return value;
}

std::vector<std::string> split_list(const std::string& text, char separator) {
    std::vector<std::string> fields;
    std::string::size_type start = 0;
    while (true) {
        const auto end = text.find(separator, start);
        fields.push_back(text.substr(start, end == std::string::npos ? std::string::npos : end - start));
        if (end == std::string::npos) break;
        start = end + 1;
    }
    return fields;
}

void print_figure(const std::string& name, double value) {
    std::printf("%s = %.7g\n", name.c_str(), value);
}

int run_tool(const char* tool, const std::function<void()>& body) {
    try {
        body();
        return 0;
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::fprintf(stderr, "%s: %s\n", tool, error.what());
        return 1;
    }
}

std::string text_of(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%g", value);
    return buffer;
}

}  // namespace measure
