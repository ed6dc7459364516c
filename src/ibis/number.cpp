#include "ibis/number.h"

#include "common/error.h"
#include "common/text.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

// The number syntax follows IBIS Version 5.1, Section 3, General Syntax Rules and Guidelines,
// the rule on numerical data: a number may be written as a plain decimal, in scientific notation
// (1.23e-3 or 1.23E-3) or with one of the scaling factors
//     T = e12, G = e9, M = e6, k = e3, m = e-3, u = e-6, n = e-9, p = e-12, f = e-15
// right after it. The scaling factors are case sensitive, so M is mega and m is milli (Section 3:
// the content of the file is case sensitive except for keywords, sub-parameters and reserved
// words), and nothing else, not K, Meg or a, is a scaling factor. When no scaling factor
// is given the base units are meant (volts, amperes, ohms, henries, farads, seconds), and letters
// naming the unit may follow the number or its scaling factor without changing its value, as in
// the specification's own examples "C_comp 2.0pF", "Vinl = 0.75v" and "R_load = 300ohms". This
// reader takes as such a unit only the base units and their long names, so that a mis-cased or
// foreign scaling factor (1K, 1Meg, 1a) is refused instead of being read as 1.

namespace dd::ibis {

namespace {

// a larger exponent than this makes every mantissa of a 120-character line overflow or vanish
constexpr long exponent_cap = 100000;

[[noreturn]] void refuse(const std::string& text, const std::string& why)
{
    throw Error("\"" + text + "\" is not an IBIS number: " + why);
}

bool digit(char c)
{
    return c >= '0' && c <= '9';
}

// the decimal exponent of a scaling factor, or false for a letter that is none
bool scaling_factor(char c, int& exponent)
{
    switch (c) {
    case 'T': exponent = 12; return true;
    case 'G': exponent = 9; return true;
    case 'M': exponent = 6; return true;
    case 'k': exponent = 3; return true;
    case 'm': exponent = -3; return true;
    case 'u': exponent = -6; return true;
    case 'n': exponent = -9; return true;
    case 'p': exponent = -12; return true;
    case 'f': exponent = -15; return true;
    default: return false;
    }
}

std::string suffix_of(int exponent)
{
    switch (exponent) {
    case 12: return "T";
    case 9: return "G";
    case 6: return "M";
    case 3: return "k";
    case 0: return "";
    case -3: return "m";
    case -6: return "u";
    case -9: return "n";
    case -12: return "p";
    case -15: return "f";
    default: return "e" + std::to_string(exponent);
    }
}

// a unit after the number: one of the base units by its symbol, or a long name in any case
bool unit(const std::string& text)
{
    static const char* const symbols[] = {"V", "v", "A", "H", "F", "s"};
    for (const char* symbol : symbols) {
        if (text == symbol)
            return true;
    }
    static const char* const names[] = {"volt", "volts",   "amp",   "amps",   "ampere", "amperes", "ohm",    "ohms",
                                        "henry", "henries", "farad", "farads", "sec",    "second",  "seconds"};
    const std::string name = lower(text);
    for (const char* known : names) {
        if (name == known)
            return true;
    }
    return false;
}

int floor_div3(int value)
{
    return value >= 0 ? value / 3 : -((-value + 2) / 3);
}

}

std::string ibis_number(double value)
{
    if (!std::isfinite(value))
        throw Error("cannot write " + figure_number(value) + " in an IBIS file: it is not a finite number");
    if (value == 0)
        return "0.00000";

    // "-d.ddddde-XX": six digits and the exponent of the first one, rounded by printf
    char text[40];
    std::snprintf(text, sizeof text, "%.5e", value);
    const std::string scientific = text;
    const bool negative = scientific[0] == '-';
    const std::size_t first = negative ? 1 : 0;
    const std::size_t e = scientific.find('e');
    if (e == std::string::npos || e != first + 7 || scientific[first + 1] != '.')
        throw Error("snprintf wrote " + scientific + " for %.5e");
    const std::string digits = scientific.substr(first, 1) + scientific.substr(first + 2, 5);
    const int exponent = std::atoi(scientific.c_str() + e + 1);

    // move the point right by 0, 1 or 2 places so the exponent is a multiple of three
    const int group = 3 * floor_div3(exponent);
    const std::size_t whole = static_cast<std::size_t>(exponent - group + 1);
    return (negative ? "-" : "") + digits.substr(0, whole) + "." + digits.substr(whole) + suffix_of(group);
}

double parse_ibis_number(const std::string& text)
{
    const std::size_t n = text.size();
    std::size_t i = 0;

    bool negative = false;
    if (i < n && (text[i] == '+' || text[i] == '-')) {
        negative = text[i] == '-';
        ++i;
    }

    // the mantissa's digits without the point, and how many of them stood after it
    std::string digits;
    long after_point = 0;
    while (i < n && digit(text[i]))
        digits += text[i++];
    if (i < n && text[i] == '.') {
        ++i;
        while (i < n && digit(text[i])) {
            digits += text[i++];
            ++after_point;
        }
    }
    if (digits.empty())
        refuse(text, text.empty() ? "it is empty" : "it has no digits where the number starts");

    long exponent = 0;
    if (i < n && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        bool exponent_negative = false;
        if (i < n && (text[i] == '+' || text[i] == '-')) {
            exponent_negative = text[i] == '-';
            ++i;
        }
        if (!(i < n && digit(text[i])))
            refuse(text, "its exponent has no digits");
        while (i < n && digit(text[i])) {
            exponent = exponent * 10 + (text[i] - '0');
            if (exponent > exponent_cap)
                exponent = exponent_cap;
            ++i;
        }
        if (exponent_negative)
            exponent = -exponent;
    }

    int scale = 0;
    if (i < n && scaling_factor(text[i], scale))
        ++i;

    const std::string rest = text.substr(i);
    if (!rest.empty() && !std::isalpha(static_cast<unsigned char>(rest.front())))
        refuse(text, "\"" + rest + "\" follows the number");
    if (!rest.empty() && !unit(rest))
        refuse(text, "\"" + rest + "\" is neither a scaling factor (T G M k m u n p f) nor a unit");

    // one decimal, read once: the digits and the combined exponent, no point and no scaling
    const long combined = exponent + scale - after_point;
    const std::string decimal = (negative ? "-" : "") + digits + "E" + std::to_string(combined);
    const double value = std::strtod(decimal.c_str(), nullptr);
    if (!std::isfinite(value))
        refuse(text, "it is out of the range of a double");
    return value;
}

}
