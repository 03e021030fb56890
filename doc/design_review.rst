Design review
=============

The plan was read before any design work by reviewers who had no part in it and who had only the specification and the plan. Each finding below is a case that fails in the plan as first written. The table keeps the case, how serious it is, what was done, and the run that now covers it. A second reading of the plan and the specification later added case S1. Figures are from the schematic (leaf cells with estimated wire loads), from the run of ``signoff run signoff/arnica_slew.toml`` on 2026-12-22 that .ci/run makes, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - 2.5 to 0.5 V step into the full load with a 1 mA pull-down boost. The boost drives the pin at twice the Miller slew, Cc drags the second-stage gate to vss and cuts it off, and the output hangs about 80 mV above the tap while only the first stage's small-signal current recharges the gate. The fall takes 1.4 us at tt and about 1.8 us at ss_hot.
     - serious
     - Both boost devices are sized to the Miller slew. Simulation showed that the boost alone, not boost plus class-A current, must match CL times I_tail/Cc, because the second stage keeps sinking its own bias while it slews, so K is 50 on both sides rather than the planned 34 (doc/failures/boost-sizing.md).
     - The settle bench prints the second-stage gate's lowest and highest excursion from rest during each step. At tt the gate moves by -226 mV on the rise and +220 mV on the fall, at ss_hot by -229 mV and +242 mV, so the second stage is never cut off; the fall settles in 0.70 us at tt and 0.88 us at ss_hot. The Verilog-A model keeps the gate as a state and falls within 6.1% of the transistors at every corner (model run, `signoff sim signoff/arnica_slew.toml model`, 2026-12-23).
   * - R2
     - With L = 4 um, channel-length modulation of M4, M10 and M12 removes 20 to 40% of deltaI at the ends of the input range, and the dead zone shrinks to 16 to 25 mV against about 20 mV of 3-sigma offset.
     - serious
     - M4 and M8 to M12 use L = 8 um or more, and delta is sized at the worst end of the range.
     - The deadzone bench prints each half-width at common modes of 0.5, 1.5 and 2.5 V at every corner: 46 to 58 mV at tt, narrowest 35.6 mV at ff_cold on the pull-up side at 0.5 V, and at least 43.6 mV at ss_cold. NMOS output conductance fell from 3.4% to 1.8% of current over the input range when L went from 8 to 12 um, so M8, M9 and M11 are 15/12 um; longer PMOS did not help, so M4, M10 and M12 stay at L = 8 um (doc/failures/deadzone-narrow-ff-cold.md gives the sweep, which was run by hand). boost_at_rest, 20 samples at each input and corner: worst 0.018 uA at ss_hot.
   * - R3
     - The boost cell tied the pull-down NMOS body and its substrate taps to vss_boost, which the shared substrate shorts to vss, so LVS of the drawn buffer cannot match.
     - serious
     - The boost cell has a vss port for the NMOS body and taps; vss_boost feeds the pull-down source only.
     - LVS of the drawn buffer in signoff/arnica_slew_drawn.toml, 2026-12-23: 40 devices and 9 ports match, with vss_boost a port of its own. In layout/boost.tcl the pull-down's substrate ring is drawn on vss and vss_boost reaches only its sources.
   * - R4
     - With 10 pF alone and K = 114 the pull-down boost loop crosses near 32 MHz, above the poles of the diode nodes, and no bench steps into 10 pF alone.
     - serious
     - K is 50, and a row of the project's own (function_pin) runs the track staircase into 10 pF alone at every corner.
     - function_pin: 1.0 to 1.8 mV over the four corners, worst at ss_hot (limit 5 mV).
   * - R5
     - The error budget counted the input pair alone. With a mirror load of equal area at high gm/Id, 3 sigma reaches 7 to 9.6 mV.
     - minor
     - The pair is 52/11 um and the load 24/16 um, so the load's gm is close to the pair's. The load's W/L is 1.5, not 0.5, because a lower W/L raised the systematic error and cost the pair drain headroom at 0.5 V.
     - error row, 30 samples at tt: worst mean minus 3 sigma -4.16 mV at vin = 0.5 V (limit 8 mV; the 5 mV stretch is met too).
   * - R6
     - The plan placed the crossing charge and the narrowest dead zone at the wrong corners.
     - minor
     - Corner roles corrected: high Cc at the ss corners bounds the Miller slew and the charge, ff_cold bounds the dead zone.
     - step_charge at every corner: worst 184 pC at ss_hot (limit 330 pC). Dead zone at ff_cold: narrowest half-width 35.6 mV, ratio 1.004 to 1.006
   * - R7
     - The locked rows imply about 370 bench runs, two thirds of them for boost_at_rest, and a 20 us transient at 1 ns would take 80 CPU-minutes for that row alone.
     - minor
     - The rest bench starts near rest and runs about 10 us with a step of 5 ns or more.
     - The whole of .ci/run took 42 s on 8 cores (about 5 CPU-minutes) on 2026-12-22; the 240 rest runs are part of it.
   * - R8
     - Tail headroom at vin = 2.5 V, 4.5 V, ss_cold is 0.39 V with the pair's n-well on vdd.
     - minor
     - The pair's n-well is tied to its common source.
     - The offset bench prints the tail's source-drain voltage: 1.09 V at tt and 0.49 V at ss_cold with vin = 2.5 V (the latter from a signoff sim run at ss_cold), against a saturation voltage of about 0.25 V.
   * - R9
     - A res_high_po nulling resistor near 500 Ohm cannot be 0.35 um wide, since one contact head alone is 717 Ohm.
     - minor
     - Rz is res_high_po at 1.41 um width, 28 um long (6.7 kOhm), which puts its zero near 5 MHz.
     - phase_margin_full and phase_margin_pin at every corner: worst 62.4 and 79.2 degrees, both at ff_cold (limit 50).
   * - S1
     - The rows that the specification states for extracted transistors (settling, phase margin, charge, quiescent current, the model) are judged in a configuration of kind models, on the schematic. Layout capacitance on the detector's diode nodes could stretch a fall from 1.4 to 1.6 us while sign-off stays green.
     - serious
     - The whole buffer is drawn. signoff/arnica_slew_drawn.toml, of kind analog, runs settle, both phase margins, step charge and quiescent current on the flat extraction of the drawn buffer, top-level wiring included, with the specification's limits. The models configuration simulates the four extracted leaves, and the wire loads between them are the top extraction's (doc/layout.md). The model bench settles the extracted leaves beside the model.
     - signoff/arnica_slew_drawn.toml, 2026-12-23, extracted whole buffer: worst rise 0.92 us and fall 0.87 us (ss_hot), full-load margin 61.9 degrees and pin margin 78.6 degrees (ff_cold), step charge 148 pC (ss_hot), quiescent 266 uA (tt, vin = 0.5 V). The detector's diode nodes carry 88 fF (pull_up_n) and 82 fF (pull_down) of wiring on its own extraction.

Review of the first cut
-----------------------

The landed first cut was later read as a design review, with the netlists, benches, configuration and a clean-clone CI run in hand. Its findings and the runs that now cover them are below. Figures named extracted come from the drawn cells, from the runs of 2026-12-23 that the row names.

.. list-table::
   :header-rows: 1
   :widths: 5 33 30 32

   * - ID
     - Finding
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - Requirements 1, 4, 5 and 6 were judged on the schematic alone, since nothing was drawn (also S1).
     - Every leaf and the top are drawn in Magic Tcl. Each leaf has its own configuration with DRC, LVS and one row, and its layout key in signoff/arnica_slew.toml.
     - DRC and LVS of bias, amplifier, detector, boost and arnica_slew in their own configurations; the extracted-buffer rows of S1.
   * - C2
     - The leaf schematics are grids of devices joined by net labels only, so no topology can be seen.
     - Each leaf is redrawn as a circuit diagram: wires, pairs mirror-symmetric, signal flow left to right, vdd at the top and vss at the bottom, the size reasons beside the devices. The netlists are device for device the same.
     - The netlists compared line for line before and after; LVS of every leaf in its own configuration; ``make plots`` exports the four pictures in doc/plots/.
   * - C3
     - Plain ngspice by hand lacks signoff's ngbehavior=hsa and reads the tt rising settle as 0.776 us instead of 0.699 us.
     - Decks are run by hand only through ``signoff sim``. tests/run.tcl and the model's Tcl benches (benches/model/blocks.tcl) give ngspice signoff's start-up lines, and each fails unless ngspice shows that it read them. No other script starts ngspice.
     - ``make test``: the probe passes, 25 deck cases pass, and 13 tests of the model bench's own measurements pass.
   * - C4
     - The rising edge draws a spike of 1.4 mA (tt) to 1.7 mA (ff_cold) from vdd_boost, about 40 ns wide.
     - The settle bench prints the peak current of each boost supply on each edge. The boost's supplies leave in 3 um of metal3 and metal4, and its pull-up band is 1.9 um of metal2 fed by 26 via1 columns. No electromigration rule was checked.
     - Settle bench on the extracted buffer (signoff/arnica_slew_drawn.toml): pull-up peak 1.13 mA at tt and 1.38 mA at ff_cold on the rise, pull-down peak 0.47 to 0.54 mA on the fall.
   * - C5
     - The input node overshoots by about 65 mV on a rising step and undershoots by about 200 mV on a falling one, on its 5 kOhm source.
     - The settle bench prints the worst excursion of inp from its source on each edge, for the datasheet.
     - Settle bench on the extracted buffer: 54 to 70 mV on the rise and 199 to 279 mV on the fall over the four corners, largest at ss_cold on the fall.
   * - C6
     - The claim that the dead zone clears the buffer's offset plus the detector's mismatch at 3 sigma was checked only through its consequence, the boost current at rest.
     - The offset bench reads inp minus fb at rest in the closed loop, opens the loop in the same mismatch sample and finds that sample's two thresholds, so one run per sample serves both the error and the clearance rows. Its rows hold the mean minus 3 sigma above zero at every corner and input.
     - clearance_up and clearance_down in signoff/arnica_slew.toml, 30 samples, extracted leaves, 2026-12-23: narrowest 29.8 mV (pull-up side, ff_cold, vin = 0.5 V) and 39.0 mV (pull-down side, ff_cold, vin = 2.5 V).

   * - C7
     - The model meets the specification's 15% on the 2 V step, but on steps of 80 and 250 mV the sweep's transistor checks put it 9 to 52% off, because the transistors' boost turns on about 120 ns after a small edge and the model's at once.
     - Not fixed. runs/model_sweep.csv records the model's error on every checked step, and the datasheet gives those figures beside the sweep, so the model's small-step settling is not taken for the transistors'.
     - ``make sweep``, 2026-12-23: runs/model_sweep.csv.

Review of the drawn buffer
--------------------------

The drawn buffer was read as a design review, with the extracted leaves, the flat extraction, three crossings outside the locked corners and a clean-clone CI run in hand. Its findings and the runs that now cover them are below. Figures named leaves come from ``signoff run signoff/arnica_slew.toml`` and figures named whole from ``signoff run signoff/arnica_slew_drawn.toml``, both of 2026-12-23 on the drawn cells with the detector's well on vdd.

.. list-table::
   :header-rows: 1
   :widths: 5 33 30 32

   * - ID
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - The slowest and least stable condition lay outside the locked corners: ff at 4.5 V and 85 C with low R and C, where the rise overshot by about 100 mV, settled in 1.11 us and the full-load margin was 56.3 degrees.
     - ff_hot is the fifth locked corner. Every configuration runs it, and the project's mismatch rows name it.
     - Whole: at ff_hot the rise settles in 0.760 us with 6.6 mV of overshoot, the fall in 0.650 us, and the margins are 57.0 degrees (full load) and 77.3 degrees (10 pF). The plan's aim of 60 degrees at ff_hot is not reached.
   * - D2
     - The rise overshot because the detector tail paid for its well's charge. With that capacitor deleted, the rise approached from below and took 0.80 us at tt and 0.97 us at ss_hot.
     - The pair's well is on vdd (doc/failures/detector-tail-well.md, which compares the candidates and explains why the note's first run and the whole extraction's differed). K stays 50, between overshoot at the low-Cc corners and a slow approach at the high-Cc ones. Overshoot rows of 20 mV on either edge hold at every corner.
     - Whole: rise 0.650 to 0.991 us, worst at ss_hot, and overshoot at most 6.6 mV (ff_hot); fall 0.530 to 0.863 us. Both stretch rows of 1.0 us are met at every corner, the aim of 0.7 us only at ff_cold. The second-stage gate still dips to its off level for the first 80 ns of the rise (signoff/pending).
   * - D3
     - The largest output error seen was at fs, 5.5 V and 85 C: -4.83 mV at 3 sigma, at no locked corner.
     - sf_cold and fs_hot are crossings of ``make crossings``, with the error and clearance rows at 30 samples.
     - doc/crossings.md.
   * - D4
     - The model was 9 to 52% off on steps of 80 and 250 mV, because its boost turned on at once.
     - The comparator outputs were made nodes with capacitances from a turn-on deck, in three recorded attempts, which broke the 2 V row at the ff corners and were taken out (doc/failures/model-comparator-nodes.md). Once the model's loop came from the corner (F3) the nodes came back, with each diode's square law from the dead-zone sweep and each node's capacitance from an AC deck.
     - model_small_steps, printed by the model bench at every corner: 9.7 to 38.1%, open in signoff/pending (model run, F3).
   * - D5
     - No mismatch sample ran on the flat extraction.
     - The whole configuration settles 10 samples at ss_hot and ff_hot.
     - Whole: worst rise 0.993 us (ss_hot) and worst fall 0.881 us (ss_hot) over 10 samples; at ff_hot 0.834 and 0.65 us.
   * - D6
     - CI took 20 minutes for one buffer at four corners.
     - The offset bench also reads the clearance, so one run per sample serves both rows (450 runs fewer at five corners). fault_skew_copied aims at a rest row without mismatch (15 runs instead of 300).
     - The CI time of the closing run of .ci/run.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 30 32

   * - ID
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - U1
     - A tail boost (copies of the comparators' excess into the amplifier's tail) makes the integrator faster while the output stage is short of current, so the second-stage gate is driven to vss and the overshoot stays.
     - Not built. The rise is cured at the detector well instead (D2).
     - Overshoot rows and the settle bench's gate excursion at every corner, leaves and whole.

Review of the five-corner buffer
--------------------------------

Figures named leaves run come from ``signoff sim signoff/arnica_slew.toml`` with every transistor bench on the extracted leaves, 2026-12-23, as the datasheet lists it. Figures named model run come from ``signoff sim signoff/arnica_slew.toml model`` at the five corners, 2026-12-23, the model against the extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 5 33 30 32

   * - ID
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - F3
     - The model's second-stage gate had no capacitance of its own, and gm2, Rz and Cc were design values at every corner, so the non-dominant pole, the zero and the loop's damping did not follow the corner, and model_settling stood at 15.27% at ff_cold.
     - A stage deck on the extracted amplifier drives or holds its internal nodes through 1 F and gives gm2, Rz, Cc, the gate's capacitance to vss and to out, out's own capacitance, the first stage's mirror and the pair's channel charge at the corner. An input deck gives the inputs' capacitance, and the detector's fb-side diode and both comparator outputs are nodes (doc/failures/model-loop-from-the-corner.md). The model bench runs the loop bench's own body on the model beside the transistors.
     - model_loop_frequency and model_loop_margin, model run: unity-gain frequency within 2.03% and margin within 1.38 degrees at every corner and load. model_settling: 2.86 to 9.82%, worst at ff_cold.
   * - F1
     - With the detector pair's wells on vdd, 1 V of ripple on vdd and vdd_boost reached the pin at -61.6 dB at 100 kHz and -40.5 dB at 1 MHz at tt, through the tap: the pair's tail moves with vdd and its gate capacitance couples the tail into inp through the ladder's 5 kOhm.
     - The pair is 20/2 a side, a sixteenth of its gate area, with the wells still on vdd. An ideal bootstrapped well gives no more on the schematic (81.6 and 57.5 dB against 79.8 and 57.3 dB), so no follower is built (doc/failures/tap-ripple-through-the-pair.md).
     - supply_rejection_100k and supply_rejection_1m at every corner and tap, leaves run: 77.7 to 84.9 dB and 49.7 to 57.5 dB. The 50 dB stretch is missed at ss_hot with the tap at 0.5 V alone (49.7 dB).
   * - F2
     - Each comparator output rested at its rail, so the boost reached 20 uA 64 to 72 ns after the rising edge, and the second-stage gate fell to its off level first.
     - A clamp on each comparator output in the boost cell holds it short of its diode's conduction at rest and lets go once the comparator pulls; the detector's mirrors at 7.5/6 cut the delay on the fb-side diode's node (doc/failures/boost-start-mirror-pole.md). The gate stays below its off level (doc/failures/second-stage-gate-on-the-rise.md).
     - boost_start_rise, leaves run: 18.7 to 36.3 ns. boost_start_fall: 31.0 to 46.6 ns, missed at ss_hot and ff_hot and open in signoff/pending. second_stage_gate: -97.6 to -215 mV, open in signoff/pending. fault_clamp_up_open is caught by boost_start_rise.
   * - F4
     - The rise at ss_hot settled in 0.991 us, 9 ns inside the 1.0 us stretch, and one mismatch sample in 1.020 us.
     - Not cured. With the smaller detector pair the rise at ss_hot takes 1.074 us, past the stretch (doc/failures/rise-at-ss-hot-with-the-small-pair.md). A faster linear loop at ss_hot was not tried.
     - settle_rise_fast (stretch), leaves run: 1.074 us at ss_hot, met elsewhere. settle_rise_mismatch: 1.085 us at worst, within 1.5 us.

Review of the plan for the tap and the start
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 30 32

   * - ID
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - A standing current in each output diode would cancel the skew and close the dead zone.
     - Not built. The clamps carry the comparator's excess at rest and are off at conduction.
     - dead_zone, leaves run: 0.993 to 1.007. clearance_up and clearance_down: at least 14.9 and 28.1 mV at mean minus 3 sigma. boost_at_rest_samples: at most 0.141 uA in 300 samples.
   * - T2
     - A bootstrapped well sized for the full load lags fb on the 10 pF edge and at enable.
     - No well is driven: the smaller pair meets the rejection rows on its own, so the tail minus the well does not arise.
     - supply rows, leaves run; function_pin (10 pF staircase): at most 2.13 mV; startup: at most 2.66 us.
   * - T3
     - The second-stage gate also falls late in the rise, while the boost sags through the slew.
     - The sag was measured: vbp rises about 10 mV as out climbs, through the class-A device's gate-drain overlap, and the detector tail, M10 and the class-A current fall together by 5 to 7%. 400 um2 more decoupling on vbp changed nothing at ff_hot; no other cure was built. The settle bench prints the holding current.
     - hold_ma (on the rise), leaves run: 0.555 to 0.640 mA from 80 ns after the edge to the hand-over, against about 0.64 mA asked at the low-Cc corners. second_stage_gate, open.
   * - T4
     - The charge share's dip stays near the dead zone, so the linear loop recovers it.
     - The bench dips the pin by 168 to 175 mV at a 2.5 V tap, well past the dead zone, and the integrator's recovery through Cc overshoots by up to 70 mV (doc/failures/charge-share-recovery.md).
     - charge_share_recovery, leaves run: 0.21 to 0.46 us except 0.525 us at ss_hot and 0.681 us at ff_hot with the tap at 2.5 V, open in signoff/pending.
   * - T5
     - A clamp referred to vss or vbn with boost at rest passes vdd's ripple to the pin.
     - Each clamp's reference stack hangs from the rail of its own side (vdd for the pull-up, vss for the pull-down), and the boost at rest is held to 0.2 uA. The stacks draw from vdd and vss rather than the boost supplies, so that the boost supplies carry only the boost devices' current; ripple on vdd_boost alone was not simulated.
     - boost_at_rest_samples: at most 0.141 uA. supply rows, with vdd and vdd_boost driven together.

Review of the upper half's plan
-------------------------------

Figures named upper run come from ``signoff run signoff/arnica_slew_upper.toml`` on the schematic at the five corners, 2026-12-24, as the datasheet's section on the upper half lists them. E1 is not a reviewer's case: the project's own first run of the upper half found it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 30 32

   * - ID
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - U2
     - In detector_upper the PMOS mirrors sit far from the diode's drain voltage, so the pull-down comparator sources 4 to 6% more than planned and its half-width shrinks by a quarter.
     - The skew is asymmetric: M12 is I/2 - 6 units and M10 I/2 + 7 units of 0.5/8, on a tail of 48 such units (doc/failures/detector-upper-first-cut.md).
     - dead_zone, upper run: 1.004 to 1.011, half-widths 48.6 to 51.5 mV at tt on both sides. clearance_up and clearance_down: at least 29.6 and 26.8 mV at mean minus 3 sigma (ff_cold).
   * - U3
     - The NMOS detector's higher gm raises the boost loop's gain with 10 pF alone, the range judged marginal in the lower half.
     - Watched by its row. The detector's pair is 10/2 a side with diodes of 11/4, which keeps its gm near the lower detector's.
     - function_pin, upper run: 0.36 to 0.64 mV at every corner, 0.51 mV at ff_cold.
   * - U4
     - On the step towards vdd the class-A sink keeps its current, so the step's supply charge is about 230 to 290 pC against 330.
     - Noted in the budget.
     - step_charge, upper run: 237 to 251 pC.
   * - E1
     - With Cc from the PMOS second stage's gate to out, 1 V of ripple on vdd reached the pin at -23.3 to -29.3 dB at 100 kHz and -4.8 to -9.3 dB at 1 MHz: above the dominant pole Cc holds the gate to out, and vdd's ripple stands across the stage's source and gate.
     - Cc is fed back into the gate node through an NMOS common-gate current buffer whose low-impedance node is held against vss, with a replica that returns the buffer's current and a damped network on the gate (doc/failures/upper-supply-rejection.md). A PMOS common gate biased from vdd gave no gain.
     - supply_rejection_100k and supply_rejection_1m, upper run: 72.3 to 84.3 dB and 47.2 to 58.8 dB. The balance it rests on is to be checked again on the extracted layout.
