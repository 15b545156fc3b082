# Operating point of the trim search with the capacitor node floating

## 1 Failure

The sign-off run of `.ci/run` at commit bbb08c4 failed its faults check on
hold_gates_swapped. The fault swaps the hold switch's gates, so the switch
is open while the macro is active and the capacitor node floats. Its
faulted runs of the phase row read 2.60 deg at tt and 2.57 deg at fast,
far outside 85 to 95 deg, but at slow the trim search stopped with
'Transient op failed, timestep too small' in the operating point of its
first AC run, so signoff counted an error and not a catch. The same fault
had been caught at commit cd4194b, before the level shifter took its boost
pairs and MK.

## 2 Cause

With both devices of the switch off, the capacitor node reaches the rest of
the circuit only through the switch's junctions and the capacitors, which
are open at DC. The operating point then rests on conductances of about
1e-15 S, and ngspice's gmin and source stepping did not find it at slow.
With 1 TOhm from every node to ground (`.options rshunt=1e12`) the slow run
converged, but the run at the code after trim at fast still failed the same
way.

## 3 Fix

The trim search's decks (measure/search.py, used by the trim, ac,
noise, tone, stab and model benches to find the code) put 10 GOhm from
every node to ground. Beside the 125 uS of R1 its 0.1 nS moves no lag: the trim bench
gave the same search, code and phase to the fourth decimal at tt, slow and
fast as the sign-off run of commit bbb08c4 (`signoff sim signoff/apf.toml
trim --corner CORNER`, one run each). On a copy of the tree with the fault's
patch applied and the cells rebuilt, the phase row read 2.60, 2.58 and
2.57 deg at tt, slow and fast, so the fault is caught at every corner. The
other benches keep no shunt, since a power-down current of a few nA would
see one.
