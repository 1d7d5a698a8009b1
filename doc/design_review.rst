Design review
=============

The plan was reviewed once before design work, and a second reading of the plan and the
specification added three cases (C1 to C3). The table keeps each failing case, its severity,
what was done and what covers it. The first circuit changed the architecture in three places
(separate fold nodes for each comparator path, the skew moved into the split input halves,
and the clamps on the P tail and the fold nodes), and its review follows the first table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A coarse skew with large branch currents gives a deadband of 13 to 60 mV, so tracking,
       function and offset fail with no mismatch.
     - blocks
     - The skew is a ratio of unit fingers in the split input halves (35/45 of the N pair,
       43/37 of the P pair), which makes the window a fixed voltage of about 9 mV at every input
       level instead of one that doubles at the rails. Half-width at fast_hot is 4.7 to
       5.4 mV, above the 4 mV the plan budgeted, and tracking holds with 2.2 to 3.9 mV.
     - comparator bench at tt and fast_hot; tracking at all four corners
   * - R2
     - Fold device mismatch reaches the input amplified, and split-device mismatch can close
       the comparator window so that both output stages conduct at rest.
     - blocks
     - Input devices are 50 um2 (split halves 22 to 28 um2), the mirror runs at gm/ID 5 with
       L = 10 um. Offset is 9.3 mV against 20 mV. The window spread is 0.27 and 0.30 at the
       rails against the 0.2 asked, so it stays open.
     - offset with 30 samples and offset_rest; window_spread rows (pending at the rails)
   * - R3
     - Drive at ss, 85 C, 3.0 V is about 0.62 of the cold value, and settling there was not run.
     - blocks
     - slow_hot is a locked corner. By the on-current table M23 and M24 carry 1.6 and 2.5 mA
       there at 1 V. Settling is
       4.77 us at slow_hot, set mostly by RC CL / (1 + m).
     - settle at slow_hot in every CI run
   * - R4
     - The planned model lacked the two output stages and the gate delay.
     - blocks
     - The model has both stages with RC between them, feedback from VOUT1, gate states with a
       threshold swing, a comparator window that reopens after a slew (the cross-conduction
       that speeds up the final approach) and triode roll-off. Its 600 pF settling agrees within
       3.9, 2.7, 14.7 and 9.7% at tt, slow_cold, slow_hot and fast_hot.
     - model bench at every corner, also printing agreement at 30 pF and 1000 pF
   * - R5
     - At the fast corner into 27 pF the loop is underdamped for errors below e*.
     - likely blocks
     - RC was swept (runs/rc_damping.csv). Overshoot into 30 pF falls with RC but settling at
       slow_hot rises: 12 kohm gives 44% at tt for 5.7 us. We chose 10 kohm. The row stays
       missed at 43 to 71%, see notes/light-load-overshoot.md.
     - steps at 30 pF and 1000 pF at every corner; RC sweep at fast_hot
   * - R6
     - Level shifters powered before VDDC can turn on both pair paths.
     - blocks safe power-up
     - pol_seq resets to EN low and keeps it low until the first strobe. Its testbench models
       the shifters as unknown until VDDC is valid and the power-on reset holding EN low, and
       no path turns on. In the pair only EN and POL are shifted, and both gate drives are
       decoded from the one shifted POL. A VDDC detector on VDD holds EN low and clamps both
       shifter outputs low until VDDC reaches 0.73 to 0.92 V, where the shifters already
       flip. Without the clamp the undecided shifter held the decode's inverter half on and
       the pair drew 64 uA with VDDC at 0 (notes/shifter-floating-output.md). In the power-up
       run with EN's shifter tipped high and POL's either way, the switches carry at most
       a few picoamps.
     - logic_bench, logic_reset; pair_powerup_switch, pair_powerup_core_off, pair_powerup_iq
       and pair_powerup_level at every corner; pair_control at slow_cold_high in
       runs/crossings.csv
   * - R7
     - No row judges the dead time of the pair.
     - costs margin
     - The pair bench prints each buffer's own peak-to-peak output and the pair's supply charge
       over each dead time, held to 100 mV and 6.4 pC. A 3 pF hold capacitor on each buffer
       output, added for C3, takes the switch's charge, so the swing is 8 to 12 mV.
     - pair_dead_swing, pair_dead_charge at every corner
   * - R8
     - A kit capacitor as the column load moves with the capacitor corner.
     - minor
     - Every deck loads VOUT with an ideal capacitor of exactly {cload}.
     - every deck
   * - R9
     - A second bias setting doubles the CI load, and halving currents doubles e*.
     - minor
     - One setting in CI. IREF of 0.5 uA was run in the RC sweep at tt. It meets the
       stretch current (3.45 uA) but overshoots 73% into 30 pF against 51%, so IREF stays at
       1 uA.
     - runs/rc_damping.csv
   * - R10
     - CI time was not budgeted.
     - costs margin
     - Each deck sets its step and saves only its nodes. With the model, the pair and the
       sequencer's flow the spec check of a whole CI run took 981 s on 8 cores
       (runs/ci_time.md).
     - runs/bench_times.csv
   * - C1
     - Only one figure would be judged on the extracted layout, and once drawn the schematic
       rows would lose their wire loads.
     - blocks
     - The drawn buffer is the listed cell of the models configuration with its layout, so
       every row of the buffer, the model's fit and agreement and both buffers of the pair run
       on its extracted netlist. wc_wires was removed with the layout, and only the comparator
       bench, a design aid, still runs the block schematics.
     - every row of signoff/wisp_column.toml; wisp_column_drawn
   * - C2
     - A 3-sigma comparator window lets about one buffer in 740 rest with both output stages
       on, and no bench sees it because feedback keeps the output right.
     - blocks
     - The offset samples also print their settled supply, held to 8 uA in every sample
       (offset_rest, worst 6.82 uA). The comparator bench runs under mismatch with its
       spread held to 0.2, which the rails still miss. Moving the skew into the input halves
       raised the mid-scale margin from 2 to 5 sigma.
     - offset_rest; window_spread rows
   * - C3
     - With EN low each buffer of the pair drives only about 1 pF and could ring for as long
       as reset holds.
     - blocks
     - Both buffers are parked while EN is low, so they do not ring, but a parked output
       drifts with the output devices' leakage: 4.66 mV over the window at fast_hot on 1 pF.
       A 3 pF MIM capacitor on each buffer output brings it to 1.5 mV
       (notes/parked-output-drift.md).
     - pair_reset_ring, pair_reset_iq at every corner

Review of the first circuit
---------------------------

The first buffer that landed was reviewed once, with three step benches run by the reviewer and
further step and settling runs for F3 and F4. Each finding was fixed or recorded as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - Below about 15 pF the loop oscillates (1 pF swings rail to rail at 8.5 MHz at tt), and the
       polarity pair leaves each buffer on about 1 pF during its dead time.
     - blocks the pair
     - The minimum stable load is 30 pF on the extracted layout, where no crossing of supply
       and temperature holds a cycle on the tracking staircase and large steps onto both
       hand-over bands rest at ff, -20 C and 3.0 V; 20 pF is not specified.
       A park input EN was added:
       low, it holds GP at VDD and GN at VSS and opens both input tails, so the output floats
       and the parked supply falls to 4.6 uA.
     - runs/stable_load.csv (make loads), runs/crossings_track.csv, runs/bands.csv and
       runs/kicks.csv (make crossings, make bands, make kicks); park_hold, park_iq and park_settle
       at every corner;
       the pair's pair_dead_swing and pair_dead_charge; make switch (record not committed)
   * - F2
     - Input fingers of 0.25 um, under the kit generator's 0.30 um, and a mismatch model that
       spreads its width variation over the total width.
     - risks offset and window rows
     - Every finger is now at least 0.30 um: the pairs use 1.44 um (N) and 0.77 um (P) fingers
       with the split halves at 6:8 and 14:12 of their reference. Window, offset and tracking
       were run again.
     - comparator, offset and track rows at every corner
   * - F3
     - The worst 30 pF step is the 20 mV step up at VDD - 0.1 V, not a step down as recorded.
     - costs a row (pending)
     - The record has a table per step, level and corner, and the pending reason names the
       step. The tail switch remains the redesign once the specification is built.
     - runs/overshoot_steps.csv; notes/light-load-overshoot.md
   * - F4
     - The output stage is about twice what settling needs.
     - costs area
     - Swept from 16 um to 4 um of M23: slow_hot settling stays within 4.66 to 4.78 us down to
       6 um. M23 is now 8 um and M21, M22, M24 scale with it.
     - runs/output_sizing.csv; settle at slow_hot
   * - F5
     - The window is judged under mismatch at tt only, and at slow_cold its spread is 0.29 and
       0.34 at the rails, so a few columns of a panel would rest with both stages on. No
       power-up run exists.
     - blocks iq across a panel
     - The window_spread rows run at every corner. Three recorded attempts brought slow_cold to
       0.244, 0.161 and 0.264 in 300 samples, and the shorter mirror of H1 and H2 to 0.305,
       0.182 and 0.293, one sample closed at 0.1 V; the rail rows stay open
       (notes/window-spread.md).
       The clamps' leakage is measured (39 nA at fast_hot), the iq staircase goes up and down,
       and a power-up bench is a row at every corner.
     - window_spread rows; iq; powerup_level and powerup_iq

Review of the drawn buffer
--------------------------

The drawn buffer was reviewed with its model and the pair, and the plan for its light-load
redesign was reviewed before any work on it. The rows below are the findings on the buffer's
benches and on that plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - B1
     - The settle bench landed only on the rails and mid-scale, while a rise from 0.1 V to
       2.0 V or 2.2 V settles later (4.88 and 4.86 us at slow_hot against 4.73 us).
     - costs margin
     - The bench also lands on 0.5, 1.0, 1.5, 2.0, 2.2, 2.5 V and VDD - 0.6 V from each end
       and prints the levels of its slowest edge. Its worst is now 4.88 us at slow_hot
       (0.1 V to 2.0 V).
     - settle at every corner
   * - B2
     - The comparator bench's operating point came from ngspice's transient fallback in one
       sample at slow_cold, because VOUT1 and VOUT float open loop with both output stages off.
     - costs a row
     - VOUT is held at INN's level, and the deck turns the fallback off and stops where no
       operating point is found (notes/comparator-operating-point.md).
     - window_spread rows at every corner
   * - L1
     - A 2 uA live N tail needs about 4.6 uA of fold current, and fold sources sized for it flow
       at every level: 8.6 uA at 0.1 V.
     - blocks
     - The redesign's attempts 2 and 3 re-spend the P tail that M10s takes near VDD: 3/8 of it
       on the N side and 3/32 on a PMOS mirror that adds a fold step in the fold ratio, only
       there. iq is 6.66 and 6.67 uA at tt on the schematic. Neither attempt was drawn
       (notes/light-load-redesign.md). The drawn buffer's branches over the staircase are
       recorded.
     - runs/redesign_study.csv (make study); runs/branch_current.csv
   * - L2
     - Fold sources made larger for a boosted tail raise the window spread at every level.
     - blocks
     - The fold step acts only near VDD. Attempt 3 holds the spread at 0.167 at mid-scale and
       0.194 at the top at slow_cold on the schematic; 0.1 V stays at 0.246.
     - window_spread rows; runs/redesign_study.csv
   * - L3
     - A bigger tail in the same N devices leaves weak inversion and widens the top window, and
       tracking at slow_hot would reach 6.3 to 6.9 mV.
     - costs a row
     - Attempt 2 boosted the N tail itself and reached 5.91 mV. Attempt 3 puts the boost into a
       separate pair with half the fingers and its own tail, so the main pair keeps its gm/ID,
       and reaches 5.03 mV. The drawn buffer's hand-over bands are recorded in 10 mV stairs.
     - tracking at every corner; runs/redesign_study.csv; runs/bands.csv (make bands)
   * - L4
     - The tail switch alone cannot reach the overshoot budget, and the figure mixes a peak with
       a creep.
     - costs a row
     - Every 30 pF step is recorded with its peak within 2 us and its drift from 2 us to 26 us,
       at IREF 1 and 2 uA, with GP's and GN's returns and the currents on each gate at rest.
       Three recorded attempts of the redesign meet the row on the bare schematic but not with
       the drawing's wiring (32.5 % at slow_cold and 21.2 % at fast_hot at best), so the row
       stays pending with the drawn buffer's figures.
     - runs/overshoot_steps.csv, runs/gate_return.csv, runs/gate_leakage.csv (make loads);
       runs/redesign_steps.csv; overshoot row (pending)
   * - L5
     - On power-up two cross mirrors could form a loop of gain near one while VDD is below
       about 2 V, and no bench held the supply there.
     - blocks
     - No N-side switch was built, and the boost of attempts 2 and 3 is taken from the P tail,
       which opens with EN low. A slow power-up holds VDD at 1.8 V for 0.5 ms. The supply less
       the column's charge peaks at 5.8 to 6.0 uA, within 2 nA of its settled value, and the
       hold draws 5.6 to 6.3 uA.
     - powerup_hold_peak, powerup_hold_supply, powerup_hold_level and powerup_hold_iq at every
       corner
   * - L6
     - The degenerated mirror was checked against the kit's data: at 0.2 to 0.4 V across rhigh
       the ratio spread is 1.1 to 2.3 %, and a lifted fold node raises GN's rest.
     - costs area and margin
     - The mirror alone at slow_cold: degeneration puts R in series with the diode's 1/gm, so
       the plan's unit (0.35 V across rhigh) is 1.30 % matched at 4.9 MHz against today's
       1.66 % at 13.3 MHz, and at today's matching a degenerated mirror is at most 1.7 times
       faster. In the buffer (attempt 1) GN's rest rises by the drop across the resistor, and
       the output creeps up to 4.7 mV at tt. Attempt 3 degenerates at 0.11 V only.
     - runs/mirror_units.csv (sizing/mirror.py); runs/redesign_steps.csv
   * - L7
     - At fast_hot GP returns on a rest margin of about 65 nA while the fold clamps leak up to
       39 nA.
     - costs a row
     - Measured on the drawn buffer's schematic at fast_hot: xc2 takes 37.3 nA of GP's 63.0 nA
       margin at mid-scale and 36.6 nA against 26.7 nA at VDD - 0.1 V. Attempt 2 weakened the clamps to
       0.3 um by 4 um; attempt 3 keeps them. Attempt 3 still creeps 1.2 to 2.9 mV at fast_hot
       with the drawing's wiring, the output devices' leakage at rest, which no attempt
       removed.
     - runs/gate_leakage.csv; runs/redesign_steps.csv
   * - D1
     - Documents claimed a stable 20 pF load, a 330 ohm switch, the detector's current at any
       VDDC, and no line time for the pair.
     - costs trust
     - Narrowed to what the runs show.
     - runs/stable_load.csv; runs/crossings_track.csv
   * - H1
     - Into 30 pF the drawn buffer held a 0.9 V limit cycle at the P hand-over at ff
       and -20 C.
     - blocks
     - Mirror M19/M20 at L = 8 um, the model's slope factor fitted.
     - runs/crossings_track.csv; runs/bands.csv
   * - H2
     - A 0.2 V step onto the P hand-over at ff, -20 C, 3.0 V left a 0.32 V cycle into 30 pF.
     - blocks
     - Mirror at L = 7 um; the model fits a slope factor per comparator.
     - runs/kicks.csv (make kicks)
