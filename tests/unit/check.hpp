// ----------------------------------------------------------------------------
// check.hpp  minimal assertions for the unit tests
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

struct Failure {
    std::string what;
};

struct Register {
    Register(const char* name, std::function<void()> body) {
        registry().push_back({name, std::move(body)});
    }
};

inline void fail(const std::string& what, const char* file, int line) {
    throw Failure{std::string(file) + ":" + std::to_string(line) + ": " + what};
}

// Runs every registered case and prints one line a case and a summary line.
inline int run_all(const char* suite) {
    int passed = 0;
    int failed = 0;
    for (const auto& test : registry()) {
        try {
            test.body();
            ++passed;
            std::printf("ok    %s.%s\n", suite, test.name.c_str());
        } catch (const Failure& failure) {
            ++failed;
            std::printf("FAIL  %s.%s  %s\n", suite, test.name.c_str(), failure.what.c_str());
        } catch (const std::exception& error) {
            ++failed;
            std::printf("FAIL  %s.%s  unexpected exception: %s\n", suite, test.name.c_str(), error.what());
        }
    }
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)

#define TEST_CASE(name)                                                        \
    static void name();                                                        \
    static check::Register CHECK_JOIN(register_, name)(#name, name);           \
    static void name()

#define CHECK(condition)                                                       \
    do {                                                                       \
        if (!(condition)) check::fail("CHECK(" #condition ")", __FILE__, __LINE__); \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                \
    do {                                                                       \
        const double check_a = (actual);                                       \
        const double check_e = (expected);                                     \
        if (!(std::fabs(check_a - check_e) <= (tolerance)))                    \
            check::fail(#actual " = " + std::to_string(check_a) + ", expected " \
                        + std::to_string(check_e) + " +- " + std::to_string(tolerance), \
                        __FILE__, __LINE__);                                   \
    } while (0)

#define CHECK_THROWS(expression)                                               \
    do {                                                                       \
        bool check_threw = false;                                              \
        try { (void)(expression); } catch (const std::exception&) { check_threw = true; } \
        if (!check_threw) check::fail(#expression " did not throw", __FILE__, __LINE__); \
    } while (0)

#define TEST_MAIN(suite)                                                       \
    int main() { return check::run_all(suite); }
