#pragma once

#include <string>

namespace dd::ibis {

// A number as the writer puts it in a .ibs file: six significant digits in engineering form with
// an IBIS scaling factor, e.g. 12.3456m, -3.30000, 1.50000p, 100.000 or 4.70000k. The digits
// and the decimal exponent are taken from snprintf("%.5e") and the point is moved in the text,
// so that the written decimal is exactly the six-digit rounding of the double; a value that
// rounds up into the next decade moves with it (999.9996e-3 is 1.00000). Outside the range of
// the scaling factors (below 1f or from 1000T up) the engineering exponent is written with an
// E, e.g. 1.23456e-18 or 123.456e15. Zero, of either sign, is written 0.00000. Throws dd::Error
// for a value that is not finite.
std::string ibis_number(double value);

// The double of an IBIS number: optional sign, digits with an optional point, an optional
// exponent (E or e, optional sign, digits), an optional scaling factor T G M k m u n p f and
// an optional unit (V, A, ohm, H, F, s and their long names). The text is turned into one
// decimal, its digits and one combined exponent, and read by a single strtod, so the result
// equals strtod of the same decimal written with an E exponent. Throws dd::Error for text that
// is no such number, for a number out of the range of a double, and for NA, which the table
// reader handles.
double parse_ibis_number(const std::string& text);

}
