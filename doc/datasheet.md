# SAITH datasheet: thermal-shutdown macro, SKY130

SAITH tells the power-amplifier driver of a 2.4 GHz radio SoC when the die is too hot. Its flag
rises when the die reaches 115 C and falls when it cools to 75 C. The threshold is set by a
resistor ratio, which compares the chip's bandgap voltage with a pnp diode voltage, not by a
current through an absolute resistor. A wake-up sequencer on the SoC's 1 MHz clock blanks the
flag while the analog blocks settle. With enable low the macro draws only leakage and holds the
flag asserted.

## Where the figures come from

Every figure names its run and corner, and whether it comes from the **extracted** layout, the
**schematic**, or the **model**. SAITH is drawn as one macro: the whole-circuit benches
simulate its extracted netlist (the reference, the buffer and the core as drawn in Magic, the
top-level wiring, and the sequencer's kit cells as the OpenROAD flow drew them, capacitance
only). The front-end benches (trip, pm, start-up, line, noise, the model's block records)
simulate the analog blocks' extracted netlists without the top level, which adds tens of fF to
nodes that carry pF. The kit gates that load TRIP, FLAG and READY are simulated from the
kit's own layout, extracted.

| run | what | how |
|---|---|---|
| S | `signoff run` on signoff/saith.toml, signoff/saith_core.toml and signoff/saith_macro.toml, in CI's run of this tree (`bash .ci/run` on a clean clone, 2026-12-25) | every row at its corners |
| D | `make datasheet` (the `signoff sim` runs listed in doc/plot_datasheet.py, into build/datasheet) | the plots below, and the noise estimate |
| X | `make study-cross`, `make study-res` (SAITH design notes, "Crossing study") | crossings of process, supply and temperature |
| W | `make wake-late` (bench wake_late_vbg, tt, 140 C) | VBG arriving after READY |
| T | `make thermal` (benches/thermal.sp, on the model) | the PA cycling the die |

Corners: tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -40 C, res and cap high); ff_hot (ff, 1.95 V,
140 C, res and cap low). The trip benches sweep temperature over -40 to 140 C at each corner's
process and supply.

## Pins

Side and metal from the LEF (build/layout/saith.lef); positions in um from the macro's
lower-left corner.

| pin | direction | side, metal | function |
|---|---|---|---|
| VDD, VSS | supply | metal4 stripes, bottom edge to top (VDD 8, VSS 7) | 1.7 to 1.95 V; one domain for the analog blocks and the logic |
| EN | in | left, metal3, y = 94.2 | 1 = on. Hold it low while VDD ramps (there is no power-on reset), and raise it only once VBG is valid |
| CLK | in | right, metal3, y = 33.44 | 1 MHz from the SoC; counted only while EN is high (clock-gated inside) |
| VBG | in | left, metal3, y = 95.4 | the SoC's 1.2 V bandgap voltage; a MOS gate, no DC load |
| TFORCE | in | right, metal3, y = 30.72 | test: 1 forces the tripped state (HYST and FLAG high); hold it at 0 in use |
| FLAG | out | right, metal3, y = 29.36 | 1 = the PA must be off: over temperature, not ready, or forced |
| READY | out | right, metal3, y = 32.08 | 1 once blanking has ended, 14 to 15 us after EN |

FLAG and READY come straight from the sequencer's kit gates (a sky130_fd_sc_hd __1 gate and a
flop), with no output buffer: buffer them in the SoC where they drive far.

## Modes

| mode | EN | READY | FLAG | what runs |
|---|---|---|---|---|
| off | 0 | 0 | 1 | nothing biased; every analog node clamped to a rail; the clock gated |
| waking | 1 | 0 | 1 | analog blocks settling against the rising threshold; the blanking counter runs |
| cool | 1 | 1 | 0 | the comparator against the rising (115 C) threshold |
| tripped | 1 | 1 | 1 | the hysteresis switch closed: the comparator against the falling (75 C) threshold |
| forced | any | any | 1 | TFORCE high; on release the macro keeps the tripped state above 75 C and drops it below |

- FLAG = !READY | TRIP | TFORCE. FLAG and the hysteresis follow the comparator through gates
  only, so once READY is high a stopped clock never holds FLAG low.
- Waking is always against the rising threshold. A die between 75 and 115 C therefore wakes
  cool, and EN low discards the tripped state. If the SoC cycles EN on a die at 100 C, the PA is
  allowed back on until 115 C.
- FLAG is fail-safe against EN low, the not-ready state, a dead reference (no diode current
  reads hot) and TFORCE. It is **not** fail-safe against a missing or late VBG: a low tap reads
  cool. See "VBG before EN".

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.95 | V |
| die temperature | -40 | | 140 | C |
| CLK frequency | | 1 | | MHz |
| VBG (valid before EN rises) | | 1.2 | | V |
| VBG source impedance (as benched) | | 20 | | kohm |

## Electrical characteristics

Figures at tt / ss_cold / ff_hot unless a single corner is named.

| parameter | condition | figure | limit | source | run |
|---|---|---|---|---|---|
| rising trip | hysteresis forced cold | 114.83 / 115.29 / 114.45 C | 105 to 125 C | extracted | S |
| falling release | hysteresis forced hot | 75.09 / 75.59 / 74.77 C | 65 to 85 C | extracted | S |
| hysteresis | rise less fall | 39.74 / 39.70 / 39.68 C | at least 25 C | extracted | S |
| rising trip over the crossings | 11 process, supply and temperature crossings | 113.87 to 115.67 C | 105 to 125 C | extracted | X |
| rising trip, poly sheet alone low / high | tt, pnp held at nominal | 117.69 / 112.53 C | | extracted | X |
| rising trip shift, 1.7 to 1.95 V | | 0.38 / 0.38 / 0.36 C | stretch: at most 1 C | extracted | S |
| rising trip sigma, mismatch | tt, 30 fixed-seed samples | 0.98 C (mean 114.65 C) | at most 2.5 C | extracted | S, D |
| falling release sigma, mismatch | tt, 30 samples | 1.03 C (mean 74.89 C) | at most 2.5 C | extracted | S, D |
| trip noise | tt, at the rising trip | 0.023 C rms (estimate from .noise) | | extracted | D |
| enabled supply current | tt, 27 C, clock running, after READY | 13.02 uA | at most 40 uA | extracted | S |
| power-down supply current | tt, 27 C, EN low, clock running | 17.28 nA | at most 200 nA | extracted | S |
| power-down supply current | tt / ff, 140 C | 113 / 584 nA | | extracted | D |
| EN to READY, FLAG correct to the end | -40 and 140 C, the whole macro extracted | 14.50 / 14.50 / 14.50 us | at most 20 us | extracted | S |
| reference start-up | from EN and from a slow VDD ramp, the later | 0.78 / 1.29 / 0.60 us | at most 5 us | extracted | S |
| buffer phase margin | worse hysteresis state | 84.1 / 97.1 / 69.0 deg | at least 55 deg | extracted | S |
| buffer unity-gain frequency | | 2.22 / 1.92 / 2.50 MHz | | extracted | S |
| closed-loop function | either side of each trip, at -40 and 140 C, TFORCE keep and drop, EN cycled | 0 / 0 / 0 wrong flags | 0 | extracted | S |
| model's trip against the transistors | worse of rise and fall | 0.08 / 0.25 / 0.08 C | at most 1.5 C | model | S |
| sequencer bench | Icarus, around the front end's model | 0 failures of 1463 checks | 0 | model and RTL | S |
| sequencer reset test | from unknown inputs and state | 0 unknown outputs | 0 | RTL | S |
| sequencer setup / hold slack | OpenROAD flow, sky130hd, slow and fast, 5% derate, 1 MHz | 597.7 / 0.161 ns | at least 0 | flow | S |
| sequencer routing | detailed-route violations | 0 | 0 | flow | S |

Areas: the macro is 211.6 x 126.4 um, 26,746 um2 (run S's LEF check), with the core (sensor,
divider with its switch, comparator) 133.0 x 106.3 um, the reference 78 x 44 um, the buffer
83 x 30 um and the sequencer's die 36.8 x 65.28 um inside it. The sequencer is 34 kit cells
(7 flops, the clock gate, 4 clkbuf_2 of its clock tree, 21 gates and a tie cell), routed by
the flow. DRC (the kit's KLayout deck and Magic's full rules) finds no error in the macro or
its three analog cells, and LVS matches each: the macro 606 devices and 8 ports (run S).

## Curves

The plots are generated by doc/plot_datasheet.py from the runs of `make datasheet` (run D);
each names its command and corner in its caption.

![TRIP against temperature](trip_vs_temp.png)

TRIP against temperature in both hysteresis states at the three corners (extracted, run D).

![Trips over mismatch](trip_mismatch.png)

The rising and falling trips of the 30 fixed-seed mismatch samples at tt (extracted, run D).

![Wake](wake.png)

The wake at -40 and 140 C, tt (EN, VA, READY, FLAG, TRIP; the whole macro extracted, run D). TRIP toggles while
the front end settles; READY blanks it.

![Buffer loop gain](buffer_loop_gain.png)

The buffer's loop gain and phase at ff_hot, its worst corner (extracted, run D).

![Power-down current](idd_off_vs_temp.png)

Power-down current against temperature at tt and ff (the whole macro extracted, run D):

| corner | -40 C | 0 C | 27 C | 60 C | 100 C | 140 C |
|---|---|---|---|---|---|---|
| tt | 14.73 | 15.04 | 17.28 | 20.74 | 38.04 | 113.32 nA |
| ff | 21.44 | 25.74 | 33.51 | 58.48 | 161.32 | 584.42 nA |

![The drawn macro](saith_layout.png)

The macro's layout, 211.6 x 126.4 um: the buffer, the core, the reference over the comparator
and the sequencer on the right, inside and beside the tap ring, with the metal4 supply
stripes (layout/saith.tcl; picture by `make layout-png`).

![The drawn core](saith_core_layout.png)

The core's layout: the divider array on the left, the pnp and the comparator on the right
(layout/saith_core.tcl; picture by `make layout-png`).

## Application notes

### Placing the macro
`make` writes the macro's GDS and LEF: build/layout/saith.gds and build/layout/saith.lef
(MACRO saith, CLASS BLOCK, 211.6 x 126.4 um). Connect VDD and VSS by dropping the SoC's
vias onto the metal4 stripes: they run the macro's full height (the two over the buffer's
capacitor start at y = 91.6 um) on a 27.14 um pitch a net. The macro holds no metal5, so the
SoC's metal5 grid may cross it anywhere. Signal pins are on metal3 at the left edge (EN,
VBG) and the right edge (CLK, TFORCE, FLAG, READY). The LEF obstructs metal1 to metal3 over
the whole macro, but metal4 only over the buffer's capacitor: keep the SoC's metal4
signals, its clocks above all, off the macro, since V_D and the bias currents run on metal3
below. Magic's antenna check on the macro finds no violation; EN carries the kit's antenna
diode (1 x 1 um), and its LEF gives each pin's gate and diffusion areas.

### VBG before EN
The tap is a ratio of VBG, so a missing VBG reads cool. Raise EN only once VBG is valid, and
keep EN low while it is not. Recorded case (run W; the whole macro extracted, tt, 140 C): with EN
raised before the bandgap, and VBG arriving 18.5 us after EN, FLAG falls at READY (14.50 us
after EN) and stays low for 5.02 us, until 19.52 us after EN. The PA would run for 5 us on a die at 140 C.
A VBG-valid monitor is beyond this macro.

### EN in simulation
The sequencer's flops are cleared by EN's falling edge in the RTL (`negedge en`), as the kit's
flops are cleared by the level in silicon. In an SoC's RTL simulation, drive EN from unknown (or
1) to 0 at the start. A declaration such as `logic EN = 0` makes no edge, and the outputs stay
unknown.

### The ratio-set threshold and what its res-corner cancellation rests on
The comparator trips where V_D(T) = k VA, with k a count of identical res_high_po units, so the
resistors' sheet cancels in k. The diode current comes from a weak-inversion reference,
I_D = n V_T ln(K)/R, and follows the poly sheet as 1/R. In the kit's models the pnp's
saturation current scales as 1/(p+ diffusion sheet), and the kit's res corner moves that sheet
together with the poly. So V_D, and the trip, barely move with the kit's res corner: 114.71 and
115.05 C at res low and high, against 114.83 C at tt (run X). In silicon the two sheets are
independent. With the poly moved alone (the pnp held at its nominal) the rising trip is
117.69 C (poly low) and 112.53 C (poly high), a 5.2 C spread that stays inside the 110 to 120 C
window (run X). Count on that spread, not on the correlated one.

### Noise
The trip's noise is an estimate from .noise (benches/noise.sp, run D, tt). ngspice has no
periodic noise analysis, and its devices are silent in transient. A DC servo holds TRIP at
VDD/2 at the rising trip. The noise at TRIP is referred to the comparator's input by its gain
(144 dB, 98 kHz noise bandwidth), giving 44.3 uV rms. Dividing by the input's slope, 1.951 mV/C,
gives 0.023 C rms. The comparator's own devices give 65% of the noise power, mostly its
long-L load mirror. At ss_cold and ff_hot the estimate is 0.022 and 0.024 C rms (the same deck at
those corners: `signoff sim signoff/saith.toml noise --corner ss_cold,ff_hot --samples 0`). That is small
beside the mismatch sigma of 0.98 C, and the hysteresis of 40 C keeps the flag from chattering.

### Models for SoC simulation
- **model/saith.va** (Verilog-A, OpenVAF; `make model`): the macro with the die temperature as
  a pin (T, 1 V = 1 C), for ngspice. The hysteresis is a smooth positive-feedback state, and
  READY a smooth state a blanking time after EN. At each corner its parameters are fitted to
  the blocks' transistor simulations (saith.fit). It agrees with the transistors' trips within
  0.08 / 0.25 / 0.08 C (tt / ss_cold / ff_hot, run S), and it passes func's six closed-loop
  cases, keep and drop included. The largest error, at ss_cold, comes from the model's single
  comparator offset: the comparator's offset differs by 1.16 mV between the two trips there.
- **model/saith.sv** (SystemVerilog): the behavioural view for event-driven SoC simulation.
  It holds the front end's real-number model (model/saith_afe.sv, with the tt fit typed in) and
  the sequencer's RTL, with the kit's clock gate from the kit's cell Verilog.
- **Thermal record** (run T, on the model): ambient 50 C, R_th 50 C/W, C_th 4 mJ/C, and a PA of
  1.6 W while FLAG is low, so the die would settle at 130 C with the PA left on. FLAG first rises
  0.33 s after start. The die then cycles between 75.15 and 114.75 C with a 0.445 s period, and
  FLAG is high 42.5% of the time.

## Limitations

- At power-up VA dips below ground for about 0.7 us after EN: to -0.34 V for 0.66 us at
  -40 C and -0.23 V for 0.2 us at 140 C (tt, the whole macro extracted, run D). The dip lies
  inside blanking and moves no figure.
- Power-down current rises steeply with temperature, to 584 nA at ff and 140 C (run
  D). The power-down row holds at tt and 27 C only.
- No internal power-on reset: EN must be held low while VDD ramps.
- The LEF leaves metal4 open between the supply stripes (see "Placing the macro").
- FLAG and READY have no output buffer (see "Pins").
