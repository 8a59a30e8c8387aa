# The model read no line of its parameter file

## Symptom

The first build of the model stopped on every parameter file with "lacks ref_span_v", although the name stood on the file's first line.

## Cause

Each line was split with `$sscanf(line, "%s %s %s", ...)`, and a line with exactly two words was expected to return 2. Verilator 5.046 returns -1 when the line ends before all of the conversions, so a good line looked like an empty one and was skipped without a word. Only the final check for missing names caught it.

## Fix

The model splits each line into words itself (`model/gavra_text.sv`) and accepts a value only when the whole word is a decimal number. A line that is not exactly a name and a number stops the model, and the unit tests hold a missing name, an unknown name and a value with a unit in it (`tests/cases/model/`).
