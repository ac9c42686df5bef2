# Garbled sweeps

Hand-written sweeps in the form that ngspice's wrdata writes (wr_singlescale,
wr_vecnames), each with one fault that the trip measurement (saith.trip) must refuse:
an empty file, a header with no rows, a missing column, a non-numeric value, a ragged
row, a temperature that does not rise, no crossing, two crossings, and a crossing of the
wrong sense. tests/test_trip.py names the fault that each one carries.
