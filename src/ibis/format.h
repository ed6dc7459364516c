#pragma once

#include "ibis/model.h"

#include <string>

// The .ibs files of delaydroop: IBIS Version 5.1 (I/O Buffer Information Specification, IBIS Open
// Forum), one [Component] with the pad, a POWER and a GND pin, and one [Model] whose tables hold
// the typ column, with NA for min and max. The parser reads what the writer writes, and for every
// File the writer takes, write_ibis(parse_ibis(write_ibis(f))) == write_ibis(f) byte for byte.
namespace dd::ibis {

// The file's text. Throws dd::Error naming the field or table when the File breaks a rule:
// - [File Name] empty, not lower case, not ending in .ibs, or holding white space or a path;
// - [File Rev] or [Manufacturer] empty; a text field or [Notes] line that is not printable ASCII,
//   holds "|" (a comment), starts or ends with white space, or does not fit a 120-character line;
//   a [Notes] line that is empty or starts with "[";
// - a component, pin (at most 5 characters), signal or model name (at most 40) that is empty or
//   holds white space; a model named POWER, GND, NC or NA; a pad pin or signal named iovdd or
//   iovss, which the writer gives the supply pins;
// - Model_type other than Output, 3-state or I/O; an I/O model without Vinl or Vinh; Vinl not
//   below Vinh; C_comp below 0; [Voltage Range] not above 0; [Temperature Range], when given,
//   below -273.15 C or above 200 C;
// - an I-V table with fewer than 2 or more than 100 rows, or voltages not strictly increasing;
// - no [Rising Waveform] or no [Falling Waveform], or more than 100 of either; a V-t table with
//   fewer than 2 or more than 1000 rows, or times not strictly increasing; R_fixture not above 0;
// - a [Ramp] dV, dt or R_load not above 0 (dV of dV/dt_f is the size of the fall, positive);
// - any number that is not finite.
// [Date], [Source] and [Notes] are left out when empty, and [Temperature Range] when the model has
// none, as in files written before the corners.
std::string write_ibis(const File& file);

// writes write_ibis(file) to path; throws dd::Error when [File Name] is not the name of path
void write_ibis_file(const File& file, const std::string& path);

// Reads a file the writer wrote; file_name names the text in the messages of dd::ParseError
// ("file:line: message"), which is thrown for every failure: a garbled number, a missing required
// keyword or sub-parameter, an unknown keyword or sub-parameter, a keyword out of its place, a
// table row with the wrong count of columns, more than 100 I-V or 1000 V-t rows, min or max
// columns other than NA, a truncated file, text after [End], or anything the writer refuses.
// Keywords are read case-insensitively with "_" or " " between their words; numbers in the IBIS
// number syntax with scaling factors; "|" starts a comment anywhere in a line.
File parse_ibis(const std::string& text, const std::string& file_name);

// parse_ibis of the file at path, which also fails when [File Name] is not the name of the file
File parse_ibis_file(const std::string& path);

}
