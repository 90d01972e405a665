Design review findings
======================

The plan of the lane was reviewed before any circuit was designed, by reading and computing
only. A later reading of the plan added the cases R1 to R3, and a review of the first
transistor lane added L1 to L12 and, for the work that followed it, W1 to W5, and a review of
the first drawn delay line added S1 to S11, and a review of the strobe path rebuilt for drawn
wiring added P1 to P9. Each finding
below gives the case that fails, its severity, the change made and the test or run that
covers it. No limit of the specification was eased to close a finding.

Status words: *covered* means the named run exists and its result is given; *partly covered*
and *open* name what is missing, and the item stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - With 600 ps of delay range at ff, a 280 ps passing window that starts 320 to 500 ps after code 0 has no failing codes on one side, so centring fails or centres a cut-off run.
     - serious
     - The line is designed for at least 1000 ps at ff. Centring takes the earliest whole passing run, with failing codes on both sides.
     - ``blocks`` prints the ff range against 1000 ps. The byte bench sweeps the intrinsic strobe delay over 8 phases of one UI (R1 case).
     - covered: range 1034 ps at ff and 1664 ps at ss (``blocks`` in the clean-clone CI run of 36b473b, schematic); R1 case passes (``logic`` bench in that run, model)
   * - DR2
     - A wake-up that searches outward from the stored code runs past 256 word clocks at ff, and a supply move of 1.89 V to 1.71 V shifts the strobe path by about 190 ps, so the stored code can sit a whole UI from the only centre.
     - serious
     - Wake-up samples fine codes 0 and 4 of every tap, bisects both edges of the earliest whole run, moves the coarse code one tap at a time, re-phases the divider and the FIFO, and redoes framing.
     - Byte-bench wake-up cases after the supply moves at tt (both ways), ss and ff, each on parameter sets made at those supplies (``make model-sets``).
     - covered: the four DR2 cases pass (``logic`` bench in that run, model on schematic block sets)
   * - DR3
     - The read latency (about 6 word clocks) is longer than the dwell on a code, so counts are credited to the wrong code and a trim SAR decides on the previous step.
     - serious
     - Latency L is a sequencer parameter, measured by the byte bench (9 word clocks since the error flags are registered once more before the sequencer for setup at the slow view, 8 before). Counts are credited to the code applied L clocks earlier, and L clocks are dropped after reversals and trim steps.
     - Byte-bench centring with the model's eye moved by -8, 0 and +8 codes, the read-latency case, and a trim case whose right code needs its top bit flipped. The planted fault ``logic_latency_credit`` credits counts to the current code.
     - covered: with the eye moved by −8, 0 and +8 codes the centres are 58, 21 and 29 against the model's 58, 21 and 29; trims 19 and 45 against 20 and 45 (``logic`` bench in the clean-clone CI run of 9ad1578, model, read latency 9); the fault is caught (same run)
   * - DR4
     - Changing the coarse tap while DQS toggles makes or eats a strobe edge in 7 to 15% of changes, which slips every divider by two bits.
     - serious
     - The code is taken on ``load`` and applied in the strobe domain while the old and new taps are both low. The coarse select is one-hot and moves one tap at a time.
     - ``make walk``: codes walked through ``dqs_delay_line`` and ``dqs_tree`` with the wake-up search's jumps, edges counted, shortest pulse against 400 ps.
     - open: tt and ff pass (466 and 467 edges kept, shortest pulses 417 and 442 ps); at ss a one-tap downward step gives a 395.6 ps pulse, and the single steps from 78 to 0 and the corrected bisection were not run at ss (``make walk``, schematic). On the extracted line of the first floorplan the walk fails at every corner: 1344 of 1372 edges kept at tt (shortest pulse 83 ps), 1327 of 1366 at ss (35 ps) and 1325 of 1369 at ff (405 ps) (``make walk EXTRACTED=...``, extracted layout), because the coarse select settles inside its sampling window (``doc/notes/dqs_delay_line-layout-select-window.md``). The line was then rebuilt with a pipelined coarse select (S3), whose walks are given there
   * - DR5
     - A self-locking PRBS7 checker locks at all 16 word rotations, so its lock chooses no framing.
     - serious
     - Framing step after centring: the transmitter sends 0x00FF once in four words, and each pin's rotation and whole-word delay are stored.
     - Byte-bench framing cases with rotations ascending and descending across the byte, and a garbled framing word.
     - covered: 0 words wrong after full and wake-up training; the garbled word ends in error (``logic`` bench in that run, model)
   * - DR6
     - A 4-entry FIFO with synchronised flags lost a fifth to a third of the words.
     - serious
     - 8-entry mesochronous FIFO, read pointer released once four entries behind, status bit when the distance leaves 2 to 6.
     - Byte bench with ``word_clk`` at 16 phases of the 250 MHz clock, drifting with the strobe code during the scan.
     - covered: no word lost or repeated at any phase (``logic`` bench in that run, model)
   * - DR7
     - A 5-bit ZQ code lands at code 5 to 6 at ff (one LSB is 8 to 12% of the leg), and a leg sized mid-range at tt cannot reach its target at ss.
     - serious
     - 6-bit code per leg, code at most 57 at ss and at least 10 at ff, poly 60 to 65% of the leg at tt, pull-down calibrated against the calibrated pull-up.
     - ``blocks`` prints the codes beside the driver and ODT ohms at every corner; the logic's codes come from the same legs through the model.
     - covered: pull-up, pull-down and ODT codes 27/21/27 at tt, 51/51/51 at ss and 20/13/20 at ff, every driver and ODT within 2% of its target (``blocks`` in the clean-clone CI run of 36b473b, schematic)
   * - DR8
     - After a failed calibration a wake-up re-centres DQS, sets done and hides the failure.
     - serious
     - STATUS.valid is set only by a full training without error. A wake-up with valid clear ends at once in error and changes no code.
     - Byte-bench case with the 240 ohm resistor missing, then a wake-up, then a wake-up straight after reset.
     - covered: each ends in error with done and valid clear and no code changed (``logic`` bench in that run, model)
   * - DR9
     - A Vref step of 6 mV was assumed where the ladder gives 9.3 mV, and a reset code of 0 puts Vref 184 mV below the eye centre at ss.
     - minor
     - Budget corrected (half step 4.7 mV). Reset code 21 (70.8% of VDDQ). Vref is trained after the strobe.
     - Icarus reset test (VREF 21, ZQ 32). The lane prints the Vref code it read back.
     - covered: 0 unknown outputs and the reset values hold (``logic`` bench in that run); Vref codes 26, 25 and 26 at tt, ss and ff from the logic (``lane`` in that run)
   * - DR10
     - The timing budget had no line for jitter: 4 ps of SJ at 475 MHz doubles after the tree, and 2 ps rms of RJ takes 28 to 40 ps at 1e-12.
     - minor
     - Jitter lines added to the budget, margin stated per pin.
     - ``blocks.model_margin_ui`` from the model's statistical eye (stretch row), with its assumptions printed.
     - covered: 0.756, 0.714 and 0.728 UI at tt, ss and ff (``blocks`` in the clean-clone CI run of 36b473b, model estimate)
   * - DR11
     - Fine loads on one node move rising edges 1.5 to 1.7 times more than falling ones, a duty error of about 29 ps at fine code 7 at ss.
     - minor
     - Each unit load is split between a rising and a falling node.
     - ``blocks`` prints rise less fall delay at every code, and the strobe duty stack (row ``dqs_strobe_duty_stack``).
     - covered: worst line rise less fall 15.1 ps at tt, 18.2 ps at ss and -4.8 ps at ff (``blocks`` in the clean-clone CI run of 36b473b, schematic)
   * - DR12
     - MIM fine loads move by 11% apart from the transistor corner, so the fine-to-tap ratio can leave its window.
     - minor
     - The unit load is a MOS gate on the tap's own kind of node.
     - Step rows at every corner on the schematic; the line bench of ``signoff/dqs_delay_line.toml`` on the extracted netlist.
     - open: the step rows hold at every corner on the schematic, but the ratio margin is 7.8 to 8.6% at ss and 2% at ff against 10% (``dqs-ratio-margin``). The first drawn floorplan puts 4.9 fF on each tap node against 1 fF estimated, and its extracted tap is about 1.7 times the fine range at ff (line bench at ff, extracted; ``doc/notes/dqs_delay_line-layout-ratio.md``); no capacitor-extreme sweep yet
   * - DR13
     - 150 simulated bits leave about 130 compared once start-up is removed.
     - minor
     - 24 words (192 bits) are simulated and whole words are compared.
     - ``lane.bits_compared`` at least 127 at every corner.
     - covered: 136 bits compared, 0 errors at every corner (``lane`` in that run, schematic)
   * - DR14
     - The boundary from the RTL to the serializer is not timed and nears the 2 ns window at ss.
     - minor
     - Serializer inputs are constrained in the flow's SDC against the falling edge of the bench's 250 MHz clock, with the window found on the schematic serializer (``doc/notes/flow-serializer-window.md``).
     - ``flow.serializer_setup_slack_ns``, routed, derated, at the kit's slow and fast views.
     - covered: +1.52 ns of setup at the slow view and +0.69 ns of hold at the fast view (``flow`` in the ``signoff sim`` run of e90c994, extracted routing of the logic), since the serializer sends its bits from registers on the falling edge of ``clock_fast``; short by 0.56 ns in the run of 0744f76 before that change
   * - DR15
     - The three locked corners leave ss cold, ff hot, sf, fs and the capacitor extremes unexercised, and ZQ codes trained cold drift when used hot.
     - minor
     - ``make crossed`` runs the blocks bench at ss cold, ff hot at 1.71 V and the passives crossed against the transistors. A byte-bench wake-up at 125 C with codes trained at -40 C.
     - ``make crossed`` (recorded in ``doc/crossed-corners.md``) and the byte-bench DR15 case on the -40 C and 125 C sets.
     - covered: DR15 case passes (``logic`` bench in that run, model); crossed corners recorded, see that table. sf and fs are not run
   * - R1
     - At ss a coarse tap is about 125 ps, so a coarse-only wake-up scan samples every UI at the same four phases and can step over a 100 ps failing gap.
     - serious
     - The wake-up scan visits fine codes 0 and 4 of every tap and rejects a passing run longer than one UI. It scans at a Vref with margin and writes the trained Vref back.
     - Byte-bench wake-up with the intrinsic strobe delay swept over 8 phases of one UI.
     - covered: every phase trains and runs PRBS error-free, longest wake-up 200 clocks (``logic`` bench in that run, model)
   * - R2
     - Each slicer pair has its own divide-by-4 and the reset comes from logic that is asynchronous to the strobe, so one pin can start one strobe edge later and deliver words offset by two bits.
     - serious
     - The logic frames each pin with a rotation and a whole-word delay on a framing word sent once in four words. One divide-by-4 for the byte with its reset retimed to the strobe is still to be built.
     - Byte-bench case with the dividers released on different strobe edges and changing words across the byte.
     - partly covered: 0 words wrong in the byte-bench case (``logic`` bench in that run, model); the shared divider is not built (``r2-shared-divider``)
   * - R3
     - The rows that the specification names as extracted are measured on the schematic, so they could pass with no layout.
     - serious
     - The project's own rows ``dqs_delay_line_extracted`` and ``lane_extracted`` require the delay line simulated to be the one extracted from its layout.
     - ``blocks`` and ``lane`` print ``dqs_delay_line_extracted`` from the netlist that was simulated.
     - covered, and both rows stay open: the line is drawn, passes DRC and LVS and is extracted (``signoff/dqs_delay_line.toml``), but its extracted netlist loses strobe pulses on coarse code changes at tt, so the benches still simulate the schematic (``doc/notes/dqs_delay_line-layout-select-window.md``)

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The lane pulsed ``load`` before the strobe reached the delay line, so the strobe-domain register kept whatever the operating point left, and no run proved its code.
     - serious
     - ``load`` is held high for one word clock once the strobe runs and before ``rst`` is released. Every lane run reads back the strobe-domain register and every tied code bus at its end.
     - Row ``lane_code_readback`` on ``lane.dqs_code_error``.
     - covered: 0 differing bits at every corner, DQS codes 43, 15 and 76 at tt, ss and ff (``lane`` in that run, schematic)
   * - L2
     - Centring on the run nearest mid-range put Td at 1.25 to 2.25 ns, where the 475 MHz transfer falls to 0.43 at ss.
     - serious
     - Centring on the earliest whole passing run; Td is a figure of the lane and a parameter of the model.
     - Row ``lane_td`` on ``lane.td_ps``; the model's jitter-transfer test at Td set directly, and its planted fault.
     - covered: Td 1265, 1269 and 1279 ps at tt, ss and ff (``lane`` in that run, schematic), 21 to 35 ps inside the row because the earliest whole run is centred near 2.5 UI; the transfer test and its fault run in CI
   * - L3
     - The delay line had no wire loads, and its tap-to-fine ratio moved from 6.9 (ff, not monotonic) to 8.4 (ss).
     - serious
     - Wire loads added; fine loads of the tap's own gate kind on the tap's own node; second and third attempts recorded in ``doc/notes/dqs_delay_line-ff-monotonic.md``.
     - Rows ``dqs_delay_step`` and ``dqs_delay_monotonic`` at every corner on both edges.
     - partly covered: steps largest 13.9, 21.2 and 11.7 ps and smallest 1.87, 5.31 and 1.14 ps at tt, ss and ff, both edges (``blocks`` in the clean-clone CI run of 36b473b, schematic); ratio margin short of 10% (``dqs-ratio-margin``); the drawn line's tap is about 1.7 times its fine range (``doc/notes/dqs_delay_line-layout-ratio.md``)
   * - L4
     - The first CI took 45.6 minutes on 8 cores and 241 CPU-minutes.
     - serious
     - One deck a mismatch sample with the search inside; pools sized from ``NEWEL_JOBS`` and the cores; the lane measures a reduced description; the path-delay transient is gone; faults run own commands at one corner.
     - ``.ci/run`` prints its wall and CPU time.
     - covered: the clean-clone ``.ci/run`` of 36b473b took 21.7 minutes on 8 cores and 113.7 CPU-minutes, the drawn line's own sign-off included (18 lane words, a looser truncation-error factor in the lane transient, the blocks bench at a lower priority, the finger-lost fault's trainings on every core, see ``doc/notes/lane-ci-cost.md``); the lane and blocks benches stay over their shares of the plan (``lane-bench-cost`` and ``dqs-table-time``)
   * - L5
     - The slicer was measured at a fixed 1.275 V common mode, and the trimmed offset carried its sign.
     - minor
     - The slicer is measured at the lane's Vref at each corner; the trimmed offset is a magnitude.
     - ``slicer`` bench (30 samples at tt) and the ``blocks`` slicer figures.
     - covered: worst trimmed offset 2.21 mV, untrimmed sigma 5.10 mV (``slicer`` bench, 30 samples at tt, in that run, schematic)
   * - L6
     - Step and monotonic figures used rising edges only; the duty stack reached about 46 ps against 30.
     - minor
     - Both edges in the step figures; the strobe duty stack is a row; the DQS transmitter's complement comes from its own serializer.
     - Rows ``dqs_delay_step``, ``dqs_delay_monotonic`` and ``dqs_strobe_duty_stack``.
     - covered: duty stack 27.9, 23.0 and 22.9 ps at tt, ss and ff (``blocks`` in the clean-clone CI run of 36b473b, schematic), after the receiver's output stage was enlarged for the delay line's load
   * - L7
     - The long MOS Vref decoupling leaves about 2 pF at 1 GHz, so the kickback is 7 to 8 mV against 5.
     - minor
     - 32 fingers of 20 by 1 um.
     - ``blocks`` ``vref_kickback_mv``.
     - covered: 3.63, 3.02 and 4.34 mV at tt, ss and ff (``blocks`` functions run at each corner, schematic)
   * - L8
     - The input-switch PMOS well was tied to the pad.
     - minor
     - The well is tied to ``vdd``; the switch is 72/160 um.
     - ``blocks`` ``input_switch_ohm``.
     - covered: 140.5, 114.6 and 119.6 ohm at tt, ss and ff (``blocks`` functions run at each corner, schematic)
   * - L9
     - ``res_generic_po`` carries no parasitic capacitance.
     - minor
     - 7.5 fF at each end of every leg and about 1 pF on the Vref ladder, as estimated wire loads.
     - Driver and ODT calibration in ``blocks``.
     - covered: codes unchanged, ohms within 2% of target
   * - L10
     - Both slicers shared one trim bus in the lane.
     - minor
     - One trim bus a slicer, each code from the logic and read back.
     - Row ``lane_code_readback``.
     - covered: trims 32 and 31 at tt and ff, 32 and 32 at ss, read back (``lane`` in that run)
   * - L11
     - A ZQ comparator sized like the slicer has about 3.5% of offset at 3 sigma.
     - minor
     - ``zq_comparator``: input swap, static preamplifier and a long-device latch; the logic takes two SAR passes over both swap settings.
     - Rows ``zq_comparator_decisions`` and ``zq_comparator_offset``; byte-bench ZQ with the offset of either sign.
     - covered: sigma 0.72, 0.84 and 0.79 mV at tt, ss and ff (``blocks`` in the clean-clone CI run of 36b473b, schematic); ZQ codes equal the model's with either sign (``logic`` bench in that run)
   * - L12
     - The glitch walk stepped one code at a time at tt only; the DQ serializer's ``qb`` carried a wire where the DQS one drove a driver.
     - minor
     - The walk takes the wake-up search's jumps; ``qb`` of DQ drives a disabled driver.
     - ``make walk``; ``lane.tx_dqs_minus_dq_ps``.
     - partly covered: see DR4; transmit skew -2.3, -5.2 and -0.1 ps at tt, ss and ff (``lane`` in that run, schematic)
   * - W1
     - Two passes of the block script and three lane transients used the whole CPU budget.
     - serious
     - ``blocks`` keeps the full table and prints the reduced description's worst error against it; the lane measures 16 taps and one tap's fine codes.
     - Row ``dqs_reduced_error``; ``.ci/run`` time.
     - covered for the reduced description: worst error 5.2, 5.1 and 2.9 ps (``blocks`` in the clean-clone CI run of 36b473b); the CPU share is listed under L4
   * - W2
     - With earliest-run centring Td was 1.25 to 1.75 ns, because the code-0 strobe path was 0.95 to 1.28 ns long.
     - serious
     - Shorter code-0 path: code 0 taken at the line input, a shorter multiplexer, a tree root that drives the whole tree.
     - Row ``lane_td``; ``blocks.dqs_code_zero_path_ps``.
     - covered: code-0 path 832, 1072 and 660 ps at tt, ss and ff (``blocks`` in the clean-clone CI run of 36b473b, receiver loaded as in the lane); Td as L2
   * - W3
     - A coarse-only wake-up scan samples every UI at the same four phases at ss.
     - serious
     - Fine codes 0 and 4 of every tap, runs longer than one UI rejected.
     - R1 case.
     - covered, as R1
   * - W4
     - No lane row depended on where the strobe samples.
     - serious
     - The lane prints pin 0's sampling offset on transistors beside the model's; the model carries the strobe's high less low time and the receiver's falling delay measured through the channel.
     - Row ``lane_sampling_offset_agreement``.
     - covered: model less transistors +1.9, +0.6 and -4.3 ps at tt, ss and ff against 25 (``lane`` in the clean-clone CI run of 36b473b, schematic and model). The third attempt found the cause: the model timed each bit from a lone strobe step, where the running strobe crosses about 21 ps earlier, and it left out the input switch and both slicers on the DQ pad; the receiver bench now loads the receiver as the lane does. See ``doc/notes/model-strobe-duty.md``
   * - W5
     - A lost leg finger ended training in error after about 60 clocks, which passed the 2048-clock row.
     - serious
     - A training counts only if it ends done and valid; one that ends in error reports the sum of its time-outs. Row ``training_errors`` counts trainings in error.
     - Planted fault ``pullup_finger_lost`` through ``make training-check`` at ss.
     - covered: the clean copy trains at ss with 0 errors and the patched copy ends in error (``make training-check``, model on schematic block parameters)

Review of the drawn delay line
------------------------------

The runs named here are: the *CI run*, the clean-clone ``.ci/run`` on commit b57a9ac named in the
README (schematic with the first floorplan's wire loads); the *pre-run*, ``signoff run
signoff/newel.toml`` in the work tree on commit fa9e3b7, before the output PMOS was widened; the
*walks*, ``make walk`` at each corner; and the scratch decks named in the notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - At ss the full training scanned DQS at the reset Vref, where code 0 passes, skipped the cut first run and centred one UI late (code 52, Td 1752 ps), while the wake-up centred on code 15 (Td 1269 ps). Only the wake-up's code was printed.
     - serious
     - After Vref centring the full training scans DQS again at the Vref where the wake-up scans and keeps that run (state DQS re-centring). The byte bench prints both trainings' codes and Td.
     - Rows ``training_td_full``, ``training_td_wakeup`` (750 to 1300 ps) and ``training_code_split`` (at most 8 codes) at every corner, from the logic trained on the model at the corner's parameters; ``doc/notes/logic-dqs-scan-vref.md``.
     - partly covered: both trainings now land on the same run at every corner (codes 21 and 20 at tt, 29 and 28 at ss, 52 and 52 at ff; CI run of 3ed5f1f, model), and on every committed set of the old schematic (split at most 2). Td is 1285 to 1296 ps at tt and 1295 ps at ff, but 1788 and 1774 ps at ss, because the code-0 path misses its window (S2); the Td rows are listed under ``newel:spec:training_td_*``
   * - S2
     - The extracted line of the first floorplan put the code-0 strobe path at 1321 ps at ss, past the 1040 ps at which the run centred near 1265 ps is cut, so Td jumps a UI.
     - serious
     - The multiplexer was resized for the drawn loads. The path must lie within 640 to 1040 ps at every corner, but tap 0's own chain cell and the fine cell built like a tap added about 280 ps at ss, and the path grows 1.64 times from ff to ss against the window's 1.625. A second attempt timed every stage at ss and ff: stages that pull down grow 1.7 to 2.2 times and stages that pull up 1.4 to 1.6 times, so trimming stages alone cannot fit. Of four forms tried in scratch decks the best (the receiver's first inverter driving cell 0's second, the fine units on cell 0 and ``bus`` driving the tree root) gave 1098.5 ps at ss and 683.1 ps at ff and needs a fine retiming clocked from cell 0 that was not built. A third attempt tried an input-select coarse line (16 entry NAND2 gates on the strobe bus, cells of two NAND2 gates) and that best form with the clock its fine retiming needs. The input-select line gave 1068.4 ps at ss and 673.1 ps at ff with the line's rise less fall held, 28.4 ps over, and the receiver's duty error grew by up to 10 ps driving the strobe bus; a form with an inverter in each cell fitted (1031.0 and 650.4 ps) but each cell's rising and falling steps differed by about 12 ps. Every form grows 1.59 to 1.64 times from ff to ss against the window's 1.625.
     - ``blocks`` prints the path and its split (``dqs_code_zero_*``); rows ``lane_td`` and the Td rows of S1.
     - open, three attempts (``doc/notes/dqs_delay_line-insertion-delay-attempt-two.md``, ``-attempt-three.md``, scratch decks, schematic): code-0 path 134 + 651 + 280 = 1065 ps at tt, 173 + 850 + 355 = 1378 ps at ss and 108 + 507 + 224 = 839 ps at ff (receiver, line, tree; CI run, ``doc/notes/dqs_delay_line-insertion-delay.md``); lane Td 1273, 1764 and 1261 ps at tt, ss and ff (CI run, schematic), and at ss one word fewer is compared (128 bits against at least 127). Listed under ``newel:spec:lane_td`` and ``newel:spec:training_td_*``
   * - S3
     - The decode of a new code settled inside the window in which the old and new select flops sample, so a coarse step made or ate a strobe edge.
     - serious
     - A pipeline register takes the four coarse bits on the fall of ``bus`` one period after the synchronizer; the predecode and the one-hot decode follow it, so every state it can hold selects exactly one tap and the line starts from any power-up state.
     - ``make walk`` at tt, ss and ff with the wake-up search's jumps: no edge lost, no pulse under 400 ps; power-up decks at ss and ff.
     - repaired on the schematic: with the load path of P1 the walks on 5d17ee8 (schematic) read back all 458 loads and kept every edge at tt, ss and ff, shortest pulses 479.6 and 414.1 ps at tt, 458.3 and 385.8 ps at ss and 471.0 and 445.7 ps at ff, against the 362 and 368 ps that the strobe pulse bench derives at ss (P9, ``doc/notes/dqs_delay_line-glitch-walk.md``). The earlier walks on 4cd3367 kept 1389 of 1391 edges at tt and 1386 of 1389 at ss. The walk on the extracted line was not run (``dr4-glitch-walk-extracted``)
   * - S4
     - Taps grew 1.53 to 1.59 times from ff to ss but the fine range only 1.15 times, and tap 0 was shorter than the rest, so the fine window closed.
     - serious
     - A chain cell drives tap 0; the fine units sit on a copy of the chain cell with a tap's own loads and wiring, split between its mid and tap nodes; the tap nodes carry short select-flop clock wires (3.0 fF estimated).
     - Rows ``dqs_delay_step`` and ``dqs_delay_monotonic`` on both edges; ``blocks`` prints each tap's ratio and ``dqs_fine_window_margin_ps``; table decks at the four crossings.
     - covered on the schematic: ratio 1.139 to 1.159, 1.127 to 1.176 and 1.120 to 1.169 and window margin 10.2, 7.5 and 7.0 ps at tt, ss and ff; largest step 12.1, 17.2 and 10.2 ps, smallest 9.9, 12.7 and 7.5 ps (CI run of 3ed5f1f). ``make crossed`` on commit 4c95260 (schematic, ``doc/crossed-corners.md``): the window holds at all four crossings, with 1.1 ps of margin and a 23.7 ps largest step at ss cold, but the duty stack is 60.6 ps at ss cold and 35.3 ps at ff hot at low supply (``crossed-ss-cold-strobe``). Still to be proved on the extracted line
   * - S5
     - Once drawn, the line's rise less fall reached -33 ps at ss and -28 ps at ff, so the duty stack left 30 ps.
     - serious
     - Equal loads on the fine cell's two nodes, units split between them, the control section clocked from its own buffer pair, and an output PMOS of 4.8 um.
     - Row ``dqs_strobe_duty_stack`` at every corner.
     - covered on the schematic at the locked corners: duty stack 22.8, 25.6 and 22.2 ps and line rise less fall at most 9.0, 19.8 and 3.4 ps at tt, ss and ff (CI run of 3ed5f1f); at the crossings of ``make crossed`` it is 60.6 ps at ss cold and 35.3 ps at ff hot at low supply; the pre-run had given 31.8 ps at ss before the output PMOS was widened (``doc/notes/dqs_delay_line-duty-ss.md``)
   * - S6
     - The unit lines switched after the next rising edge, and the tables timed that edge, so code 8 read 116 ps short.
     - serious
     - The fine code is pipelined with the coarse code and retimed at the fine stage; the tables time the third edge of each new code and fail when the edge a period earlier differs by more than 1 ps. Each code is read back at its timed fall from the tap selects and unit lines that the line uses.
     - The tables' own settle check; the step rows.
     - partly covered: every code of every table settled within 1 ps (CI run of 3ed5f1f). The unit lines switched 249 to 349 ps after the fall of ``bus`` at ss against 300 in decks clocked from ``bus`` itself, and the first edge after an upward step was within 14.5 ps of its settled value at ss (``doc/notes/dqs_delay_line-pipelined-select.md``)
   * - S7
     - On the extracted line the ss read-back failed: ``cb0`` to ``cb2`` stood at 1.32 to 1.36 V 0.8 ns after ``sync2``.
     - lesser
     - One register cell with the wide slave for all seven bits.
     - Register read-back in the lane (``lane_code_readback``); the table decks read the selects and unit lines that the register feeds.
     - covered on the schematic: ``cb`` at 1.64 V or more 0.8 ns after ``sync2`` at ss (scratch decks); every code read back in the tables (selects and unit lines) and the lanes (register), CI run of 3ed5f1f
   * - S8
     - The clean-clone CI took 156 CPU-minutes with other simulations on the machine.
     - lesser
     - The blocks bench reads the lane's reduced description off its own table instead of three more decks a corner.
     - ``.ci/run`` prints its wall and CPU time.
     - open: the clean-clone CI of 4a170a0 took 35.0 minutes and 224.3 CPU-minutes, against 32.4 minutes and 205.2 CPU-minutes for 4afb628 on another day. Each deck prints its processor time; the settled-edge tables took 29 to 31 CPU-minutes a corner with codes loaded every 6.5 ns in two decks of 64, and the lane 26 to 34. A fourth attempt loads the receiver bench with the line's first cell (7 CPU-seconds against 87 at tt) and takes the transmit edges from one deck; ngspice's device bypass gave wrong operating points and three simulations a bench cost more than they saved (``dqs-table-time``, ``lane-bench-cost``, ``doc/notes/dqs_delay_line-table-time.md``, ``doc/notes/ci-cost-attempt-four.md``)
   * - S9
     - The DQ receive pad carries about 630 fF of input switch and slicer load.
     - lesser
     - Size the switch for its real load; the IBIS view will show the input capacitance as built.
     - ``blocks`` prints the switch load (77.9 fF on the pad, 32.2 ohm into 549.4 fF at tt); ``ibis/newel.ibs`` gives the whole receive pad's C_comp as built (949 fF at tt, ``make ibis``, schematic).
     - open, unchanged; listed as ``s9-receive-pad-load``
   * - S10
     - The line's netlist was 862 flat lines with every repeated cell written out.
     - lesser
     - One subcircuit for each repeated cell (chain cell, code input, exclusive OR, flops, register and pipeline flops, gates, multiplexer stacks, fine units), instanced by the line.
     - netgen matched the rewritten netlist to the flat one before any change; ``make layout`` writes the LVS netlist from it.
     - covered; the first floorplan no longer matches the rebuilt schematic, so the drawn line's LVS, range row and layout fault stay listed until the next floorplan
   * - S11
     - On a fresh clone ``make lane`` ran for 20 minutes and failed, because it did not build the model.
     - lesser
     - ``make lane`` and ``make blocks`` build first; the benches stop at their start when a tool or build is missing; the README's set-up is two commands.
     - A fresh clone: ``make lane CORNER=tt`` passed its start checks and began simulating, and ``make test`` passed (``doc/notes/setup-lane-without-build.md``).
     - covered

Review of the rebuilt strobe path
---------------------------------

The strobe path rebuilt for drawn wiring was reviewed at commit fa1f980, before its second
floorplan, with single-threaded scratch decks on the schematic at tt and ss, the settled-edge
table deck at ss with drawn tap wiring and with the ``bus`` route added, and the byte bench's
scans on the committed tt, ss and ff sets. The lane, the blocks bench and the extracted line were
not run for it. Figures marked computed are hand arithmetic on those runs. The findings were
repaired with the line's second floorplan, except P4, which stays open, and P5, whose fix was not adopted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - The glitch walk's failures come from the load path. At tt the walk's first load is lost because ``sync2`` starts high in the operating point, so the second load is a four-tap jump with two Gray bits changing at once and ``sel7`` leaves a 177.4 ps low pulse. At ss the load of code 43 is missed because ``gray4`` (an exclusive OR with two 0.84 um PMOS in series on 10.45 fF) crosses mid-rail 0.68 ns after the pins change, after the register has sampled, so the next load is a two-tap jump and an edge is lost. The block misses its own stated pin window.
     - serious
     - Take the Gray conversion out of the register's setup path (the logic sends the coarse bits Gray-coded) or size the exclusive-OR gates for their routes, and state the pin window measured at ss. The walk loads its first code twice, drives the pins on the same edge as ``load``, adds a case at the latest stated pin time and reads the register back after every load. Its pulse criterion is what the slicer's precharge and the deserializer's divider are shown to need at ss (P9), not a fixed 400 ps.
     - ``make walk`` at tt, ss and ff on the repaired schematic and on the extracted line; a table deck at ss with the pins 0.5 ns after ``load``.
     - repaired on the schematic: the code input buffers and Gray gates are sized for their routes, and at ss a pin that changes up to 0.78 ns after ``load`` is still taken (scratch deck on 5210995, ``doc/notes/dqs_delay_line-pin-window.md``). The walk loads its first code twice, drives the pins with ``load``, walks every tap boundary with the pins 0.5 ns after ``load`` and reads the register, selects and unit lines back after every load. ``make walk`` on 5d17ee8 (schematic) read back all 458 loads and kept every edge at tt, ss and ff (1615, 1615 and 1618), shortest low pulse 385.8 ps at ss against the 368 ps that P9's bench derives. The walk on the extracted line was not run (``dr4-glitch-walk-extracted``)
   * - P2
     - The route from ``bus`` to the pipeline clock buffer is not in the schematic: ``cwire_bus`` is 5 fF, while the first floorplan placed the pipeline register about 20 fF of route away. With 25 fF on ``bus`` at ss code 0 rises 61.0 ps later (849.8 to 910.8 ps) and the line's rise less fall over codes 0 to 16 becomes 27.7 to 32.4 ps against 25.
     - serious
     - Place the pipeline register, its clock buffer and the predecode beside the last multiplexer gate, so ``bus`` stays a few micrometres long, and enter the chosen route's wire in the schematic before the line is drawn.
     - ``blocks`` at ss and ff and ``make walk`` at ss with the route's load, then on the extracted line.
     - repaired: the pipeline register, its clock buffer and the predecode are drawn beside the last multiplexer gate, and ``bus`` extracts 7.1 fF (f062c45). The pipeline clocks themselves extract 25.5 to 28.4 fF along the register, so their buffer was doubled (``doc/notes/dqs_delay_line-layout-pipeline-clock.md``); the code-0 path is listed under P4
   * - P3
     - The tap and mid wire estimates (3.0 and 2.5 fF) are below what the first floorplan's tap 1 drew with no flop clock on it (2.9 and 3.9 fF), and the select flops' clock or select wires run two slices. With 1.9 fF more on every mid node and 0.4 fF more on every tap node at ss the tap step grows from 113.4 to 120.4 ps while the fine range stays at 99.6 ps, so the largest ss step comes to about 24.9 ps against 25 (computed).
     - serious
     - Put the measured tap loads and the flop clock or select stubs into the estimates, size the fine units so that the largest ss step sits near the middle of the fine window (about 12 ps), and resize them from the extracted tap and fine-node capacitances before sign-off.
     - ``dqs_delay_step`` at ss and ``dqs_delay_monotonic`` at every corner, the tap ratio and fine window margin at ss, ff and ss cold, on the extracted line.
     - repaired on the schematic and drawn: the tap and mid estimates carry the first floorplan's slice loads and the clock stubs, and the fine units were lengthened about 15%, so the rising boundary step at ss is 11.8 to 12.6 ps (blocks on 9eafedd, schematic, ``doc/notes/dqs_delay_line-fine-window-loads.md``). The drawn tap and mid nodes extract 4.3 and 3.7 fF and the two fine nodes 13.1 and 13.7 fF (f062c45); the figures on the extracted line are in the Results table of the README
   * - P4
     - The code-0 window (640 to 1040 ps) was derived from run positions at the reset Vref, but both trainings now scan at the trained Vref, where the later run starts at 1119 to 1133 ps at tt, ss and ff. The top of the window is therefore about 1110 ps, and the run centres at 1288 to 1296 ps leave the Td rows only 4 to 12 ps below 1300 ps. The DQ receive path (input switch and slicer load) sets that centre.
     - serious
     - Take the window from measured runs (top about 1110 ps, at every corner and at tt after a 5% supply move). The byte bench prints each chosen run's start, end and centre in ps. The DQ receive path's delay is budgeted against the 1300 ps row. The fourth attempt on the code-0 path is made against this window.
     - Td rows at every corner; the run edges printed by the byte bench; the code-0 path at tt at 1.71 and 1.89 V.
     - open: the byte bench prints each chosen run's start, end and centre in ps, and the code-0 path is printed at every corner and by ``make parameters`` for every set. On the schematic with the new wire estimates the path is 1089, 1408.5 and 859 ps at tt, ss and ff and 1185 and 1011 ps at tt at 1.71 and 1.89 V (blocks and ``make parameters`` on 9eafedd, ``doc/notes/dqs_delay_line-code-zero-loads.md``), above the 1110 ps top at ss and at tt 1.71 V; listed under ``newel:spec:lane_td``, ``newel:spec:training_td_*`` and ``supply-move-td``. On the drawn line the path is over the window at tt too, so Td at tt falls one UI late there; the benches simulate the schematic line
   * - P5
     - The delay tables cost about 91 CPU-minutes over three corners, the lane transients 53, the lane's reduced strobe decks 28 and the finger-lost fault 18 (CI run of 4a170a0). Timing only the 38 codes that hold every distinct transition would cost about 560 CPU-seconds a corner against 1772 to 1847 (computed).
     - serious
     - Not adopted, because at tt and ff it would leave the reduced-description row and the step and monotonic figures over all codes without a full table. A cheaper table must keep every row at every corner as it is, and the extracted line's cost is measured before it goes into the benches.
     - ``.ci/run`` prints its whole wall and CPU time; every deck prints its own processor time.
     - open: listed as ``dqs-table-time`` and ``lane-bench-cost``
   * - P6
     - The wake-up's re-phase resets the divider, restarts the FIFO and redoes framing after its last move, so a short pulse corrupts nothing that is kept. An edge lost on a downward move just before a bisection sample can still fail that sample and move an edge by up to the 4-code bisection interval (about 28 ps of centre at ss, computed), and the model never loses an edge, so this is untested.
     - lesser
     - Discard one more word clock after a downward move before counting, or let the model drop an edge in a listed case.
     - A byte-bench case with an edge dropped after a downward move.
     - repaired: after a downward move the wake-up's bisection sample discards one more word clock before it counts. A byte-bench case that makes random every bit sampled 3.5 to 6 ns after a downward load moved the code or an edge at 3 to 5 of 16 phases before and at none after, on all nine committed sets (model, ``doc/notes/logic-wake-downward-move.md``). The longest wake-up on the ff set is then 257 clocks against 256 (``logic-wakeup-ff-r1``)
   * - P7
     - On single-code downward steps at ss the fine lines switch 249 to 349 ps after the pipeline clock, while the new tap's first edge reaches the fine stage about 387 ps after it (computed), so that edge can carry part of the fine code.
     - lesser
     - Switch the fine lines within 300 ps of the pipeline clock at ss, measured at the far end of the unit row.
     - A table or walk deck at ss that times the far end of the unit row.
     - repaired: the fine retiming flops and line drivers were resized, and the walk prints the time from the fall of ``bus`` to the far unit line, 276.6, 215.2 and 164.9 ps at ss, tt and ff (``make walk`` on 5d17ee8, schematic, ``doc/notes/dqs_delay_line-fine-lines-ss.md``)
   * - P8
     - The lane reads back only ``cb0`` to ``cb6``, so a register that disagrees with the tap selects or the fine lines passes.
     - lesser
     - Read the tap selects and the fine lines in the lane too.
     - Row ``lane_code_readback``.
     - repaired: the lane reads ``sel0`` to ``sel15`` and the unit lines with their complements at the end of its run, decodes them as the delay tables do, and counts in ``dqs_code_error`` every bit in which the line's code differs from the register's, all seven when no single select is high
   * - P9
     - The strobe toggles through training, so a one-tap downward move shortens the phase in flight by that tap (385 ps at ss), which no select timing avoids.
     - lesser
     - Show the slicers and the divider working with a 385 ps low pulse at ss, in a bench of their own, and hold the walk to the shortest phase that they need.
     - That bench at ss; ``make walk``.
     - repaired: ``make strobe-pulse`` shortens one low and one high phase in front of the tree with its slicer and deserializer loads. At ss the slicers took a 317.3 ps low and a 311.1 ps high phase at clk0 and missed one bit at 280.3 and 275.9 ps, and the divider kept its count down to 180 ps (bench on 5210995, schematic). The walk holds every pulse to those phases plus 50 ps (368 ps low, 362 ps high), so the 385 ps low pulse of a one-tap downward move at ss passes
