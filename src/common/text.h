#pragma once

#include <cctype>
#include <string>

namespace dd {

// SPICE names compare without case
inline std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}
