Design review findings
======================

The plan of the lane was reviewed before any circuit was designed, by reading and computing
only. Each finding below gives the case that fails, its severity, the change made to the plan
and the test or run that covers it. A later reading of the plan added the cases R1 to R3.
No limit of the specification was eased to close a finding.

Status words: *covered* means the named run exists and its result is given; *open* means the
part that covers it is not built yet, and the item stands in ``signoff/pending``.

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
     - With 600 ps of delay range at ff, a 280 ps passing window that starts 320 to 500 ps
       after code 0 has no failing codes on one side, so centring fails or centres a cut-off run.
     - serious
     - The line is designed for at least 1000 ps at ff. Centring takes the whole passing run
       nearest mid-range.
     - ``blocks`` prints the ff range against the 1000 ps design target. The byte-bench sweep of
       the intrinsic strobe delay comes with the logic.
     - covered: 1072 ps at ff, 1755 ps at ss (``blocks``, schematic)
   * - DR2
     - A wake-up that searches outward from the stored code runs past 256 word clocks at ff, and
       a supply move of 1.89 V to 1.71 V shifts the strobe path by about 190 ps, so the stored
       code can sit a whole UI from the only centre.
     - serious
     - Wake-up scans the coarse taps, binary-searches both edges of the run nearest mid-range,
       re-phases the divider and the FIFO, and redoes framing (about 150 clocks).
     - Byte-bench wake-up cases after supply moves. Not built.
     - open
   * - DR3
     - The read latency (about 6 word clocks) is longer than the dwell on a code, so counts are
       credited to the wrong code and a trim SAR decides on the previous step.
     - serious
     - Latency L is a sequencer parameter. Counts are credited to the code applied L clocks
       earlier, and L clocks are dropped after reversals and trim steps.
     - Byte-bench centring with the model's eye moved by -8, 0 and +8 codes. Not built.
     - open
   * - DR4
     - Changing the coarse tap while DQS toggles makes or eats a strobe edge in 7 to 15% of
       changes, which slips every divider by two bits.
     - serious
     - The code is taken on ``load`` and applied in the strobe domain while the old and new taps
       are both low. The coarse select is one-hot and moves one tap at a time.
     - ``make walk``: the code walked 0 to 127 to 0 with loads at 8 strobe phases through
       ``dqs_delay_line`` and ``dqs_tree`` at tt, edges counted, shortest pulse against 400 ps.
     - covered at tt: 902 input and 902 output edges, shortest pulse 471 ps (``make walk``, schematic). Not run at ss or ff
   * - DR5
     - A self-locking PRBS7 checker locks at all 16 word rotations, so its lock chooses no
       framing.
     - serious
     - Framing step after centring: the transmitter sends 0x00FF and each pin's rotation is
       stored.
     - Byte-bench framing cases. Not built.
     - open
   * - DR6
     - A 4-entry FIFO with synchronised flags lost a fifth to a third of the words.
     - serious
     - 8-entry mesochronous FIFO, read pointer released once four entries behind, status bit
       when the distance leaves 2 to 6.
     - Logic bench at 16 phases of ``word_clk``. Not built.
     - open
   * - DR7
     - A 5-bit ZQ code lands at code 5 to 6 at ff (one LSB is 8 to 12% of the leg), and a leg
       sized mid-range at tt cannot reach its target at ss.
     - serious
     - 6-bit code per leg, code at most 57 at ss and at least 10 at ff, poly 60 to 65% of the
       leg at tt, pull-down calibrated against the calibrated pull-up.
     - ``blocks`` prints the codes beside the driver and ODT ohms at every corner.
     - covered: pull-up, pull-down and ODT codes 27/20/27 at tt, 51/51/51 at ss, 20/12/20 at ff, every driver and ODT within 2% of its target (``blocks``, schematic)
   * - DR8
     - After a failed calibration a wake-up re-centres DQS, sets done and hides the failure.
     - serious
     - STATUS.valid is set only by a full training without error. A wake-up with valid clear
       ends at once in error.
     - Byte-bench missing-resistor case. Not built.
     - open
   * - DR9
     - A Vref step of 6 mV was assumed where the ladder gives 9.3 mV, and a reset code of 0
       puts Vref 184 mV below the eye centre at ss.
     - minor
     - Budget corrected (half step 4.7 mV). Reset code 21 (70.8% of VDDQ).
     - The lane prints the Vref code it used (``vref_code``). The Icarus reset test comes with
       the logic.
     - covered: Vref codes 21, 21 and 22 at tt, ss and ff, from the measured pad levels (``blocks``, schematic)
   * - DR10
     - The timing budget had no line for jitter: 4 ps of SJ at 475 MHz doubles after the tree,
       and 2 ps rms of RJ takes 28 to 40 ps at 1e-12.
     - minor
     - Jitter lines added to the budget, margin stated per pin.
     - ``blocks.model_margin_ui`` from the model. Not built.
     - open
   * - DR11
     - Fine loads on one node move rising edges 1.5 to 1.7 times more than falling ones, a
       duty error of about 29 ps at fine code 7 at ss.
     - minor
     - Each unit load is split between a rising and a falling node.
     - ``blocks`` prints rise less fall delay at every code.
     - covered: worst rise less fall 21.7 ps at ss and 16.5 ps at ff over all codes (``blocks``, schematic)
   * - DR12
     - MIM fine loads move by 11% apart from the transistor corner, so the fine-to-tap ratio
       can leave its window.
     - minor
     - The unit load is a MOS gate, the same kind as the tap's own load.
     - ``blocks`` step rows at every corner on the schematic. The extracted line is not drawn
       yet, and the capacitor-extreme sweep is not run.
     - open: MOS-gate loads are used and the step rows run at every corner on the schematic, where ff misses monotonicity by 0.84 ps. The extracted line and the capacitor sweep are not done
   * - DR13
     - 150 simulated bits leave about 130 compared once start-up is removed.
     - minor
     - 24 words (192 bits) are simulated and whole words are compared.
     - ``lane.bits_compared`` at least 127 at every corner.
     - covered: 192 bits compared at tt, ss and ff (lane transients with the ``blocks`` codes, schematic)
   * - DR14
     - The boundary from the RTL to the serializer is not timed and nears the 2 ns window at ss.
     - minor
     - Serializer inputs are constrained against the bench's 250 MHz clock in the flow script.
     - Flow slack. Not built.
     - open
   * - DR15
     - The three locked corners leave ss cold, ff hot, sf, fs and the capacitor extremes
       unexercised, and ZQ codes trained cold drift when used hot.
     - minor
     - Make targets sweep the extra corners. A byte-bench wake-up at 125 C with codes trained
       at -40 C.
     - Recorded sweeps and the byte-bench case. Not built.
     - open
   * - R1
     - At ss a coarse tap is about 125 ps, so a coarse-only wake-up scan samples every UI at
       the same four phases and can step over a 100 ps failing gap, see one passing run of
       all 16 taps and centre on the data crossing.
     - serious
     - The wake-up scan must visit fine codes 0 and 4 of every tap and reject a passing run
       longer than one UI. The byte bench must sweep the intrinsic strobe delay over one UI.
     - Byte-bench wake-up sweep. Not built.
     - open
   * - R2
     - Each slicer pair has its own divide-by-4 and the reset comes from logic that is
       asynchronous to the strobe, so one pin can start one strobe edge later and deliver
       words offset by two bits. The constant framing word 0x00FF still matches, so every
       byte is corrupt while the checkers pass.
     - serious
     - Drive all eight deserializers from one divide-by-4 whose reset release is retimed to the strobe, and check changing words across the byte after framing. Not built, because the lane carries one live slicer pair and the byte logic does not exist yet.
     - Byte-bench framing with changing words. Not built.
     - open
   * - R3
     - The rows that the specification names as extracted (delay step, range and monotonicity,
       and the slow-corner pad eye) are measured on the schematic, so they could pass with no
       layout and a 20 ps schematic step could hide a 28 ps extracted one.
     - serious
     - The project's own rows ``dqs_delay_line_extracted`` and ``lane_extracted`` require the
       delay line simulated to be the one extracted from its layout. They fail until it is
       drawn, so sign-off cannot pass on schematics.
     - ``blocks`` and ``lane`` print ``dqs_delay_line_extracted`` from the netlist that was
       simulated.
     - covered, open until the layout exists
