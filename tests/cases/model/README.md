# Garbled block records

Block records in the form that ngspice's wrdata writes (wr_singlescale, wr_vecnames), each
with one fault that the model's fit (saith.fit) must refuse. The cmp_* files stand in for one
comparator sweep (the swept input, the comparator's output, VDD and VA): an empty file, a header
with no rows, a missing column, a non-numeric value, a ragged row, a sweep that does not rise, no
crossing, two crossings, and a crossing of the wrong sense. The afe_* files stand in for the
front end's temperature sweep (V_D, V_W, VA and VBG): a diode voltage that rises with
temperature, a missing 95 C point, a diode voltage 5 mV off the law at 75 C, a column named for
another net, and V_W above V_D at 115 C. tests/test_model.py names the fault that each one carries.
