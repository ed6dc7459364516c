#pragma once

#include <stdexcept>
#include <string>

namespace dd {

// a failure of the tool or of ngspice, never a measured result
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& what) : std::runtime_error(what) {}
};

// "file:line: message", for input that cannot be read
class ParseError : public Error {
public:
    ParseError(const std::string& file, int line, const std::string& message)
        : Error(file + ":" + std::to_string(line) + ": " + message), file_(file), line_(line) {}
    const std::string& file() const { return file_; }
    int line() const { return line_; }

private:
    std::string file_;
    int line_;
};

}
