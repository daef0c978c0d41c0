# Test inputs

The `.txt` files are ngspice output, written by the deck beside them (`ngspice -b DECK.cir` in this folder) and committed so that the reader tests run without ngspice.

| File | Generator |
|---|---|
| ladder_sp.txt | ladder_sp.cir |
| rc_tran_raw.txt, rc_tran.txt | rc_tran.cir |
| rc_tran_short.txt | rc_tran_short.cir |

stress_tran.cir is simulated once a session by tests/conftest.py, and the stress tests read its binary record and the deck itself, as the netlist that ngspice ran.

datasheet_values.csv and datasheet_limits.toml hold made-up values in the layout of a signoff run's values and of the limits file, for the datasheet table's tests.

finger_array.spice is a small cascode written in the form of Magic's extracted netlists, one device a finger, for the finger merge's ngspice test.
