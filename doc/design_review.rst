.. ----------------------------------------------------------------------
.. design_review.rst  review findings R1 to R7 and their covering runs
.. ----------------------------------------------------------------------

Design Review Findings
======================

This is the project's table of the findings R1 to R7 of *Design Review of
the Architecture*, section 1, against *SG13G2 RF Primitives and
Current-Steering VGA: Architecture*. The findings are listed in the following
table, most severe first, with the pending rows of signoff/pending that track
every covering run not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix in the design
     - covering test or run
   * - R1
     - high
     - The compression budget left out the emitter resistance of the npn13G2
       model (7.13 ohm x 4 / Nx). With 4 emitters per side and Re = 16 ohm,
       halving Re still gave -15.9, -15.4 and -16.7 dBm at tt, slow_hot and
       fast_cold, so the halved_degeneration fault passed the -18 dBm p1db
       row. The code-15 gain came to -0.5 dB instead of +1.6 dB.
     - The input pair is 8 npn13G2 of Nx = 2 per side (16 emitters, 1.8 ohm
       model part) with Re of about 14 ohm, trimmed on the schematic bench.
       The hand estimate is -15.6, -15.3 and -16.2 dBm clean and -19.4, -18.8
       and -20.3 dBm with Re halved. A schematic study of the core gave
       -18.6 dBm at tt with Re halved, only 0.6 dB past the limit. Extracted
       emitter wiring adds to Re in both cases, so it is budgeted as part of
       Re and the row is judged on the extracted netlist.
     - Compression bench on the schematic at the three corners, with and
       without the halved_degeneration patch, then the halved_degeneration
       fault entry on the extracted netlist. Not built yet, tracked by
       ``vga:spec:p1db/schematic``, ``vga:spec:p1db`` and
       ``unbuilt:fault:halved_degeneration``. The pair is the diffpair
       primitive (designs/diffpair.toml), signed off alone in
       signoff/primitives.toml. No row limits the code-15 gain.
   * - R2
     - high
     - Removing one unit device from finger f3 changes the range by under
       0.3 dB and fails no row, because the current of a side divides among
       the devices that are on. Removing a full weight unit (4 devices) fails
       only gain_monotonic, and only f3 removed whole fails gain_range
       (13.1 dB). A patch to the layout generator alone fails LVS, not the
       row.
     - dropped_finger removes f3 whole in designs/vga.toml and must fail
       gain_range at 13.1 dB. dropped_unit takes f3 from weight 8 to 7, so
       codes 7 and 8 give the same gain, and must fail gain_monotonic. Both
       patch the parameter file and have a build step that regenerates the
       layout and the netlist.
     - The dropped_finger and dropped_unit fault entries. Not built yet,
       tracked by ``unbuilt:fault:dropped_finger`` and
       ``unbuilt:fault:dropped_unit``. A single device missing from the
       layout alone is left to the block's LVS, which comes with the
       block's layout (``unbuilt:cell:vga``).
   * - R3
     - medium
     - The mismatch budget left out the HBT mismatch of the kit (an area
       factor with 10 % sigma per instance, which scales the emitter
       resistance). With 2 pair devices per side the 3 sigma gain difference
       is 0.43 to 0.47 dB, and a 30-sample estimate lands above 0.5 dB for
       10 to 30 % of seeds. With one device per side it is about 0.6 dB.
     - 8 pair devices per side, which brings the 3 sigma gain difference to
       about 0.2 dB by the plan's estimate.
     - The gain_mismatch row (30 samples, 3 sigma, at most 0.5 dB) and a
       300-sample run with a fresh seed. Not built yet. The row is tracked by
       ``vga:spec:gain_mismatch`` and ``vga:spec:gain_mismatch/schematic``,
       and no pending row tracks the 300-sample run. At primitive level the
       pair_offset row of signoff/primitives.toml (benches/diffpair_offset.sp)
       holds the 3 sigma input offset over 30 samples to 7.0 mV, which
       doc/primitives.rst derives from a 0.10 dB share of the budget, and a
       300-sample run of the extracted pair is reported there.
   * - R4
     - medium
     - With separate S and SB pins, both low connects VBH to VBL through four
       switches and the range falls to 3.9 to 11.5 dB. Both high floats the
       base lines and the finger drops out (13.1 dB for f3). A 1.2 V high
       from a standard-cell decoder leaves every switch on.
     - Only S0 to S3 are pins. The complement is made inside the block by
       3.3 V inverters. A level shifter comes with the standard-cell decoder.
     - The steering_switch primitive (sg13rf/primitives/steering_switch.py)
       has S0 to S3 as its only select pins and makes each complement with
       its own inverter. benches/steering_switch_levels.sp prints both base
       levels of every finger at every code, and the rows
       switch_level_error and switch_level_sense of signoff/primitives.toml
       hold them within 20 mV and in the right sense at every corner. The
       block's op bench and its LVS of the port list come with the block
       (``vga:spec:supply_current``, ``unbuilt:cell:vga``), and the level
       shifter with ``unbuilt:cell:decoder_stdcell``.
   * - R5
     - medium
     - The supply current at ff, bcs rppd and 85 C is about 7.4 to 7.5 mA,
       not 7.0 mA, which leaves about 0.5 mA to the 8 mA limit.
     - Reference and ladder current of at most 0.25 mA. The supply_current
       row is run at -40, 27 and 85 C at every corner.
     - The supply_current row with its temperature sweep. Not built yet,
       tracked by ``vga:spec:supply_current`` and
       ``vga:spec:supply_current/schematic``.
   * - R6
     - medium
     - A 1 pF coupling capacitor with 2 kohm bias resistors and about 60 fF
       at the base loses about 0.8 dB at 1 GHz. Because p1db is taken as
       available source power, the figure looks 0.8 dB better, which hid the
       halved_degeneration fault at slow_hot.
     - 2 pF and 5 kohm (16 MHz high-pass corner), under 0.1 dB loss at
       1 GHz. The compression bench reports the source-to-pin loss.
     - The input-network loss printed by the compression bench, compared
       with the hand value. Not built yet. It has no row of its own and comes
       with the compression bench, tracked by ``vga:spec:p1db/schematic``
       and ``vga:spec:p1db``. The cap_array primitive (doc/primitives.rst,
       section 8) found that the fix holds for the source-to-pin loss only
       (0.08 dB from the 5 kohm resistors). The 2 pF capacitor against the
       60 fF at the base is a divider of 0.26 dB more, and 0.37 dB with the
       array's own 27 fF of top-plate shunt, so the bench must print the
       pin-to-base loss as well.
   * - R7
     - medium
     - The CI budget is 56 of the 60 minutes allowed on two cores, 30 of
       them for the vga signoff. Three of the four fault entries rebuild,
       re-extract and rerun a row at three corners, one of them a second
       compression sweep.
     - Compression sweep of about 12 input powers. The extracted run time
       is measured as soon as the block exists, and .ci/run prints the time
       of each step.
     - CI step times printed by .ci/run and recorded with each landing. Not
       built yet, and no pending row tracks it. The first extracted run time
       waits on the block's layout and extraction (``unbuilt:cell:vga``).
