# SAITH review table

The findings of the SAITH design review of the plan (DR-1 to DR-15, three rounds, with the
third round's minor findings DR-m1 to DR-m3), of the review of the first cut (FC-1 to FC-4)
and of the review of the whole specification (WS-1 to WS-5), each with the test or run that
closes it, or open with its reason. "signoff run" is `signoff run signoff/saith.toml`, which
CI runs whole beside signoff/saith_core.toml and signoff/saith_macro.toml. Figures named
"schematic" come from the first cut (commit 4fe8c84). The rows closed before the macro was
drawn give the figures of their own run, on the analog blocks extracted each on its own;
the rows of the third round and WS-1 to WS-5 give CI's run of this tree, on the drawn macro.

| id | finding | closed by | state |
|---|---|---|---|
| DR-1 | pm cannot open the buffer loop | benches/pm.sp: saith_buf has its VFB pin; the loop is broken between VA and VFB, with the divider and comparator on VA, in both HYST states, by Middlebrook's voltage and current injections (a voltage injection alone read the margin 5 deg high at ff_hot: SAITH design notes, "Benches", note 4); pm_deg printed for each (row buffer_pm, every corner: 73.8 / 87.6 / 57.7 deg in signoff run) | closed |
| DR-2 | forcing the tripped state by raising VBG exceeds the buffer's input range | func bench (saith.func): the tripped state is entered by TFORCE with VBG at 1.2 V; at fall + 2 C the state must be kept and at fall - 2 C dropped; a forcing that does not raise FLAG fails the bench (tests/test_func.py) | closed |
| DR-3 | wake figure times the counter, not a correct flag | benches/wake.sp: correct_us is the time from EN after which READY is high and FLAG holds its expected value to the end; at 140 C any FLAG-low instant after EN makes it the run's length; settle_to_ready_us is printed beside it (row wake at -40 and 140 C) | closed |
| DR-4 | buffer slew left out of the wake budget | benches/wake.sp prints va_settle_us and settle_to_ready_us at -40 and 140 C at every corner; blanking is N = 12 clocks, READY 14.5 us after EN | closed |
| DR-5 | start-up row passes a reference that never started | benches/startup.sp: both records start from the clamped state (EN low for 1 us; the slow ramp from 0 V with uic); settle_us is the run's length when the final I_D is under half its design value (row startup, every corner) | closed |
| DR-6 | PM budget leaves out the right-half-plane zero; Miller-cap fault would escape | saith_buf has Rz >= 1/gm2 in series with Cc, with gm2 near gm1; planted fault rz_shorted (tests/faults/rz_shorted.patch) fails buffer_pm, checked by signoff run's faults check | closed |
| DR-7 | centring sensitivity twice too high; fault 1 too thin | trip bench: centred with the diode current (I_D 9/8 of the reference, 0.17 C a percent) and unit counts; planted fault mirror_quarter (tests/faults/mirror_quarter.patch: the diode mirror cut from 9 units to 2, in the reference's schematic and layout) fails rise_trip at every corner in signoff run's faults check (89.91 to 90.61 C) | closed |
| DR-8 | a missing or late VBG reads cool, so FLAG is not fail-safe against it | recorded case: benches/wake_late_vbg.sp (`make wake-late`, tt, 140 C, extracted blocks): VBG 18.5 us after EN; FLAG falls at READY and stays low 5.04 us, back 19.54 us after EN; the datasheet ("VBG before EN") and the README's pin rule say EN rises only once VBG is valid | closed |
| DR-9 | model keeps the hysteresis through EN low; the circuit drops it | func bench case cool: forced at rise - 2 C, EN cycled, cool expected after the new READY; the model (model/saith.va) relaxes x to TFORCE while EN is low, and the model bench runs func's six cases on it (func_errors 0 at every corner in signoff run); the logic bench checks that an EN cycle discards the tripped state; the datasheet says so | closed |
| DR-10 | model's temperature pin in C where its equations need kelvin | model/saith.va and model/saith_afe.sv take T_K = T + 273.15; tests/test_model.py holds the kelvin law (a fit in C fails it); row model_agreement (0.08 / 0.25 / 0.08 C in signoff run) | closed |
| DR-11 | power-down budget: logic leakage 1000x high, clock-gate pin low | benches/supply.sp takes both currents from one transient with the clock running (row idd_off, tt) | closed |
| DR-12 | fault 1 as first planned (four times the diode current) puts the trip near 140 C, past the sweep | fault 1 is a quarter of the current (mirror_quarter: 2 of 9 units): rise 89.91 to 90.61 C, well inside the sweep, caught at every corner; the model bench follows it (model.trip_c 90.09 C at tt, fitted V_D0 down 48 mV: SAITH design notes) | closed |
| DR-13 | the model's state had no TFORCE term and no way to sweep its hot state | model/saith.va: tau dx/dt = 1 - (1 - TFORCE)(1 - EN r (1 + y)/2) - x; the model bench's rising trip from an upward ramp of T and falling from a downward one, and its keep and drop cases (keep_drop_errors 0 at every corner in signoff run) | closed |
| FC-1 | the leaf schematics were grids of devices with a label on every pin and no wire, size notes over the devices' labels | the five leaf cells redrawn as schematics; netgen shows each new netlist equal to the one it replaced (SAITH design notes, "Schematics redrawn") | closed |
| FC-2 | the README said that the res corner cancels in V_D without saying that it rests on the kit moving the p+ diffusion with the poly | the README's paragraph on the ratio-set threshold; the crossing study's poly-alone corners (study/crossings.toml, `make study-cross`; SAITH design notes, "Crossing study") | closed |
| FC-3 | `make tt`, the main job, took 5 min 28 s on a fresh clone and printed nothing until the end: it ran the 30-sample mismatch run | `make tt` runs the whole macro at typical without mismatch (`--samples 0`) and took 195 s on a built tree, the blocks extracted; the mismatch run is `make mismatch` | closed |
| FC-4 | the func bench ran two ngspice workers in one run folder | saith/func.py runs each case in a folder of its own, one worker a case, or SAITH_FUNC_JOBS where the caller shares the cores (tests/test_func.py) | closed |
| DR-14 | the macro's metal4 stripes would short against the flow's alternating metal4 straps, and an SoC's metal5 grid would meet the block's own metal5 | flow/pdn.tcl: metal1 rails and metal4 straps with the pins on metal4, no metal5, routing up to metal3 (flow/config.mk); layout/saith.tcl runs the macro's VDD and VSS metal4 stripes on the sequencer's strap positions (27.14 um a net) and fails if its GDS holds metal5 (72/any or via4 71/44); `signoff run signoff/saith_macro.toml`: DRC, LVS and LEF pass (the LEF: VDD and VSS on metal4 stripes, signal pins on metal3) | closed |
| DR-15 | the model's WARN fall, taken by a downward sweep, would be the main release | the warning threshold (SAITH architecture, section 11) is not built; this closes with the model bench's WARN agreement, once it is | open: not built |
| DR-m1 | third round, minor: the WARN comparator's own bias sink (I_BP2); the new nets and ports; I_W's mirror 4.5%, not 3% | with the warning threshold, not built | open: not built |
| DR-m2 | third round, minor: the I_D wire is V_D itself, a 30 kohm comparator input that crosses the top level | layout/saith.tcl: about 26 um of metal3 from the reference's I_D pin to the core's, between VSS wires (metal3, above and below, and beside its drop), crossing only I_BN and TAP at right angles, nothing digital; the reference placed over the comparator for it | closed |
| DR-m3 | third round, minor: the antenna list: the nets that reach only gates (EN, VBG, CLK, TFORCE) | layout/saith.tcl runs Magic's antenna check on the macro (make fails on a violation or if the check did not run): EN failed (ratio 632 against 400) and carries the kit's diode_pw2nd_05v5, 1 x 1 um, in layout and schematic; VBG, CLK and TFORCE pass; 0 violations | closed |
| WS-1 | buffer phase margin 57.7 deg at ff_hot and 57.8 deg at ff, 1.7 V, 140 C, under the architecture's own 60 deg at corners | the nulling resistor: 52 um of res_high_po_0p35 (53 kohm at tt, 1.2/gm2 at ff_hot) for 90 um of 0p69 (SAITH design notes, "Buffer", note 3). pm, extracted, worse HYST state: 84.1 / 97.1 / 69.0 deg at tt / ss_cold / ff_hot (CI's run of this tree), against 73.8 / 87.6 / 57.7; at every crossing at least 68.8 deg (ff, 1.7 V, 140 C; `signoff sim study/crossings.toml pm`); wake and start-up unchanged | closed |
| WS-2 | benches opened with paragraphs on their figures and history (the wake deck's header ran to 14 lines) | the decks touched now open with a title line and at most a few short lines: wake, supply, wake_late_vbg, func.cir, pm, noise (its method moved to the SAITH design notes) | closed |
| WS-3 | the benches simulated the project's own Yosys netlist (24 cells), not the one the flow draws (40 cells) | make runs the flow once (build/flow) and simulates its final gate netlist, 6_final.v into SPICE by saith.seqnet; syn/ is gone; the macro's LVS compares the same netlist with the drawn sequencer | closed |
| WS-4 | the macro was a hard macro in name only: three separate layouts, the sequencer's only in a flow run, estimated loads between the blocks | layout/saith.tcl draws the macro whole (211.6 x 126.4 um, 26,746 um2), with its LEF; the estimated wire loads are gone from spice/ and the benches; func, wake and supply simulate the extracted macro; signoff/saith_macro.toml: DRC, LVS (606 devices and 8 ports), LEF, macro_wake and fault 5 | closed |
| WS-5 | rise_trip was printed "met on the schematic" because of the kit inverter that loads TRIP | that inverter, and the ones that load FLAG and READY, are [[cell]] entries simulated from the kit's layout, extracted (`parasitics = "c"`); no row of any configuration reads "on the schematic" in the runs of this tree | closed |
