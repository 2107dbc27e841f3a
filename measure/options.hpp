// ----------------------------------------------------------------------------
// options.hpp  command-line options and figure printing for tools
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace measure {

// Options given as "--name value" pairs. Every name must be in the allowed
// list, and a name may be repeated only where texts() reads it.
class Options {
public:
    Options(int argc, const char* const* argv, const std::vector<std::string>& allowed);

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    std::vector<std::string> texts(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long fallback) const;

private:
    std::vector<std::pair<std::string, std::string>> given_;
};

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);
std::vector<std::string> split_list(const std::string& text, char separator);

void print_figure(const std::string& name, double value);

// A number as %g, for messages.
std::string text_of(double value);

// Runs a tool's body and turns any exception into a message and exit code 1.
int run_tool(const char* tool, const std::function<void()>& body);

}  // namespace measure
