#!/bin/sh
# Test input for tests/test_interrupt.py: an ngspice that marks its start with its pid and then runs on.
# It ignores SIGINT, as ngspice -b does in the middle of a deck.
trap '' INT
markers="${AGSTIX_NGSPICE_MARKERS:?the folder for the start markers is not set}"
echo $$ > "$markers/.$$"
mv "$markers/.$$" "$markers/$$"
exec sleep 600
