# Figures joined by ngspice notes

A trim search on a mismatch sample at slow failed with 'printed no phase_6'.
ngspice had written a note from gmin stepping onto the same line of the log
as the figure (`phase_6 = 108.06Note: Starting dynamic gmin stepping`), so
the line no longer read as a figure.

## Fix

The command benches now echo their figures into a file of their own
(`echo "name = value" >> FIGURES`, with the token replaced by the run's
figures file), and the log is only scanned for errors. Every line of the
figures file must read as one figure, or the run fails. The joined line is
kept as a test case of the parser.
