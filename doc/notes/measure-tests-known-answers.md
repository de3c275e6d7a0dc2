# Measurement tests that could not fail

## What was seen

Planted bugs in tutrin/measure.py passed its tests, among them a doubled
mean_frequency and read_wrdata without its check for values that are not
numbers or for the column count. The README table also judged each row against
its limit itself and showed a negative lock figure as met.

## Cause

The tests exercised mean_frequency only through the frequency error, whose
ratio hides a common factor, and fed read_wrdata no file with NaN or with more
columns than names. The table picked the worst value from spec/values.csv
instead of taking signoff's verdict.

## Fix

Every function of tutrin/measure.py has a test on a synthetic waveform with a
known answer, in both orders where it picks a nearest or extreme value, and
with missing and garbled input that must raise. Each of 55 bugs planted one at
a time in a copy was caught. The table now takes the limit, worst value, corner
and verdict from signoff's report.json and spec/table.md, and fails on any
verdict, row or file that it cannot read.
