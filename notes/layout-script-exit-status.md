# Magic ended without error after a failed layout script

## Failure

A layout script with a Tcl error (a missing terminal label) stopped part way, yet `magic -dnull -noconsole` ended with status 0. Make would have taken the column written by an earlier run as up to date.

## Cause

Magic reports an error in its start-up script and then goes on reading commands. It quits normally when its input ends.

## Fix

The body of layout/otp_column.tcl runs inside a catch that prints the error and exits with status 1. The Makefile rule also removes the old layout before it runs Magic, reads its input from /dev/null, and fails when the .mag or the GDS is missing.
