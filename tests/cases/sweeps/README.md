# Garbled sweeps

Hand-written sweeps in the form that ngspice's wrdata writes (wr_singlescale,
wr_vecnames), each with one fault that the trip measurement (saith.trip) must refuse:
an empty file, a header with no rows, a missing column, a non-numeric value, a ragged
row, a temperature that does not rise, no crossing, two crossings, and a crossing of the
wrong sense. Two more belong to the WARN records: a cold coarse sweep with no v(wtrip)
column (cold_no_wtrip.txt), and a sweep at the coarse 2 C step offered as a fine one
(coarse_as_fine.txt, WTRIP crossing near 101 C). tests/test_trip.py names the fault that
each one carries.
