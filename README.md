# SAITH: a thermal-shutdown hard macro on SKY130

SAITH guards the power-amplifier driver of a 2.4 GHz radio SoC. Its flag rises when the
die reaches 115 C and falls when it cools to 75 C, across process, from a 1.7 to 1.95 V
supply over -40 to 140 C. The threshold is a resistor ratio of the chip's bandgap voltage
compared with a pnp_05v5 diode voltage, not a current through an absolute resistor
(SAITH specification, sections 1 and 2). The macro has a wake-up sequencer that blanks
the comparator while the analog blocks settle, and a power-down mode that draws only
leakage with the flag held asserted.

This is the first cut: every block is transistors, simulated from its schematic. Nothing
is drawn yet, and the model, the logic's own bench and its flow are not written (see
"Open items").

## Block diagram

```
                 +----------------- saith_afe (spice/saith_afe.spice) --------------+
 EN ---------+-->| saith_bias: weak-inversion beta multiplier, start-up            |
             |   |   I_BN ---------> saith_buf: NMOS 5T OTA -> PMOS CS, Cc + Rz    |
 VBG --------------------------------->  (+)            unity gain, VA = VBG       |
             |   |                          VA (VFB tied to VA here)               |
             |   |   +--------------- saith_core (spice/saith_core.spice) --------+
             |   |   |  saith_div: VA -44u- H -13u- TAP -43u- VSS (res_high_po)   |
             |   |   |             NMOS switch H-TAP, gate HYST (closed = hot)    |
             |   |   |  saith_sense: pnp_05v5, emitter V_D fed by I_D            |
             |   |   |  saith_comp: PMOS-input 2-stage, inverters; TRIP = V_D<TAP|
             |   +---+--------------------------------------------------------------+
 CLK --------+-->  saith_seq (rtl/saith_seq.sv -> 24 sky130_fd_sc_hd cells): clock gate,
 TFORCE -----+-->  EN synchroniser, 12-clock blanking; READY; HYST = TFORCE | (READY & TRIP);
                   FLAG = !READY | TRIP | TFORCE
```

Pins: VDD, VSS; EN (1 = on; held low by the SoC while VDD ramps: there is no internal
power-on reset); CLK (1 MHz, counted only while EN is high); VBG (1.2 V bandgap, a gate
input; EN must rise only once VBG is valid); TFORCE (test: forces the tripped state);
FLAG (1 = the PA must be off); READY (1 once blanking has ended).

## Results

Every figure below is from the schematic (transistors with junction areas and estimated
wire loads; the kit's standard-cell SPICE for the sequencer), from one `signoff run
signoff/saith.toml` (configuration `saith`, kind models) on this tree. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.95 V, 140 C, res and
cap low); temperature-swept benches set their own temperatures.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| rising trip (rise_trip) | 105-125 C | 114.79 C | 115.25 C | 114.42 C | trip | met |
| falling release (fall_release) | 65-85 C | 75.09 C | 75.56 C | 74.78 C | trip | met |
| hysteresis | >= 25 C | 39.70 C | 39.69 C | 39.64 C | trip | met |
| trip sigma, rising (trip_sigma_rise) | <= 2.5 C | 1.27 C (30 samples) | | | trip, tt mismatch | met |
| trip sigma, falling (trip_sigma_fall) | <= 2.5 C | 1.34 C (30 samples) | | | trip, tt mismatch | met |
| buffer phase margin (buffer_pm), worse HYST state | >= 55 deg | 80.5 deg | 92.9 deg | 66.0 deg | pm | met |
| enabled supply current (idd_on) | <= 40 uA | 12.79 uA | | | supply, tt 27 C | met |
| power-down current (idd_off) | <= 200 nA | 9.59 nA | | | supply, tt 27 C | met |
| wake (correct_us), worse of -40 and 140 C | <= 20 us | 14.50 us | 14.50 us | 14.50 us | wake | met |
| function (func.errors) | 0 | 0 | 0 | 0 | func | met (function_tt and function) |
| start-up (settle_us) | <= 5 us | 0.62 us | 1.01 us | 0.48 us | startup | met |
| rising trip, tight (stretch) | 110-120 C | 114.79 C | 115.25 C | 114.42 C | trip | met |
| supply shift 1.7 to 1.95 V (stretch) | <= 1 C | 0.37 C | 0.37 C | 0.37 C | line | met |
| model agreement | <= 1.5 C | | | | model | not built |
| logic bench, reset test, flow | | | | | logic, flow | not built |

Beside the rows, from the same run: buffer phase margin in the other HYST state 84.2 /
95.5 / 70.7 deg, unity gain 2.12 / 1.78 / 2.49 MHz (tt / ss_cold / ff_hot); from EN, VA
is within 1 mV after 2.59 us at tt -40 C and 3.56 us at ss_cold -40 C, the slowest, and
the front end is settled 10.9 us or more before READY in every wake run; READY comes
14.50 us after EN. The planted fault rz_shorted (the nulling resistor bypassed) takes
buffer_pm to 23.5 deg at tt (41.3 at ss_cold, -2.6 at ff_hot), and signoff's faults
check catches it.

Recorded case (review finding DR-8; `make wake-late`, bench wake_late_vbg, tt, 140 C, on
the schematic): with EN raised before the bandgap and VBG arriving 18.5 us after EN, FLAG
falls at READY (14.5 us) and stays low for 4.96 us, until 19.45 us after EN. A missing
VBG reads cool: FLAG is fail-safe against EN low, not ready, a dead reference and TFORCE,
not against a missing bandgap, hence the rule that EN rises only once VBG is valid.

## The ratio-set threshold

SAITH's threshold is a ratio: the comparator trips where V_D(T) = k VA, with VA the
buffered bandgap and k a count of identical res_high_po units, so the resistors' sheet
spread cancels in k. What is left is the diode: V_D = n V_T ln(I_D / I_S). The reference
runs its ratio pair in weak inversion, so I_D = n V_T ln(K) / R with R a res_high_po too;
in this kit the pnp's saturation current I_S moves with the same diffusion corner, so
I_D / I_S, and with it V_D, barely moves with the res corner (a strong-inversion
reference, 1/R^2, would not cancel). Measured with typical transistors and only the
kit's resistor (and paired capacitor) corner moved (`make study-res`, configuration
saith-res-study in study/, trip bench, on the schematic): the rising trip is 114.67 C
with res low, 114.79 C typical and 115.00 C with res high, a spread of 0.34 C; the
falling release 75.03, 75.09 and 75.25 C.

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off command), xschem,
ngspice, Yosys, Python 3 with numpy and pytest, and the sky130A kit under $PDK_ROOT.
`signoff` judges what the project builds; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, as it does now.

The main job, the whole macro at typical (trip, release and wake figures, and the
closed-loop function):

    make tt

The tests (what CI runs): builds everything from source, runs pytest, then `signoff run`
on each configuration in signoff/:

    make test

Both install the Python packages they import (requirements.txt) first. `bash .ci/run`
also installs make where it is missing. Other targets: `make` (build only: xschem
netlists into build/cells, the sequencer's gate netlist into build/seq), `make
study-res`, `make wake-late`, `make clean`. While designing, one bench at one corner:
`signoff sim signoff/saith.toml BENCH --corner tt`.

## Layout of the tree

| where | what |
|---|---|
| cells/ | leaf cells, xschem: saith_bias, saith_buf, saith_sense, saith_div, saith_comp |
| spice/ | the levels above, hand-written SPICE with estimated wire loads: saith_core, saith_afe, saith |
| rtl/, syn/ | the sequencer (SystemVerilog) and its Yosys script; saith/seqnet.py writes its SPICE |
| benches/ | ngspice decks: trip, wake, supply, pm, startup, line, wake_late_vbg; func.cir for the func bench |
| saith/ | Python: trip measurement (trip.py), the func bench (func.py), the netlist writer (seqnet.py) |
| tests/ | pytest; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits' copy, and pending |
| study/ | the res-corner study configuration (not a sign-off configuration) |
| docs/ | design notes (each design failure, its cause and fix) and the review table |

## Open items

signoff/pending lists every row and part not met or built yet, and CI prints it: the
drawn and extracted core (so every figure above is on the schematic), the Verilog-A model
and its agreement row, the sequencer's self-checking bench, reset test and flow, planted
faults 1, 3 and 4, and the datasheet. The review findings that stay open are in
the SAITH review table (docs).
