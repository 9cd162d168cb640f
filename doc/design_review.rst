Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
requirements and the plan. Each finding below has its failing case, its
severity, the fix taken into the plan and the testbench or run that covers it.
"Covered" means the named run exists and prints the figure at every corner; the
results themselves are in the README's table and in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The half-size dummy and the OTA's input gate tunnel into CB. At
       fast_hot a 0.15/0.13 um dummy in inversion puts 5 to 10 pA into
       1.35 pF, which is 8 to 15 mV after 2.08 ms.
     - Serious
     - A budget line for each device on the hold node, taken from the models
       at fast_hot. The dummy's high level may come from a reduced local rail.
     - ``hold`` testbench at every corner, with each device's current; the
       .op of rajir_hold with the OTA attached at fast_hot in the design notes.
       Covered.
   * - R2
     - A continuous 12-bit search heats the bolometer by about 4 K before it
       trips, so the stored bias is 21 mV low and every slot reads code 0.
     - Serious
     - Thermal bolometer model (G from the publication's Table 1, an assumed
       5e-11 J/K). Every search is a slot-shaped window whose centre falls
       90 us after IB on, as the integration's middle does.
     - ``cell`` testbench with thermal pixels at every corner. Covered.
   * - R3
     - The OTA's lag in the search (about 0.5 mV at 0.39 mV/us) is not
       repeated by the transfer, so it does not cancel.
     - Serious
     - A 0.3 mV budget line and one or two steps a code in the window
       (``slow_search``).
     - ``cell.bias_error_mv`` at every corner. Covered.
   * - R4
     - With vint on (+) and the rising ramp on (-) every conversion returns 0.
     - Serious
     - ramp_conv on (+), vint on (-); cmp rises when the ramp passes vint.
     - ``linearity`` testbench, and the cell testbench's host, which fails
       when a 1 K code is not above its 0 K code. Covered.
   * - R5
     - A digitiser at a fixed voltage trips at currents that differ 15 times
       across the RB spread, about 17 nA of fixed pattern at slow_cold.
     - Serious
     - Decide on the injection current through a replica of the injection
       NMOS compared with a fixed trip current; simulate pixels at RB -10 %
       and +10 %.
     - ``cell`` testbench, both pixels' errors printed and the worse judged.
       Covered.
   * - R6
     - A pedestal of 48 codes covers 0.37 K of cooling at -20 C, so a cooler
       bolometer cuts the injection NMOS off and code 0 is reported valid.
     - Serious
     - A pedestal register a section, full scale raised to 150 nA at bcs (now
       180 nA, see S1), and ``under`` for a code at or below ``under_lim``.
     - ``cell`` testbench's -0.5 K slot (any ``under`` fails the run); the
       logic testbench's ``under`` cases are pending with the logic testbench.
   * - R7
     - A window without a crossing stored the reset code, a conversion without
       cmp kept the last code, code + pedestal wrapped in 12 bits, and phi_b
       could stay high through the integration.
     - Serious
     - A miss keeps the old code and raises ``miss``; a 13-bit sum; phi_b
       forced low at the end of the transfer; 1023 and ``over`` without cmp.
     - ``cell`` testbench fails on any miss, over or under. The logic
       testbench's cases for each rule are pending.
   * - R8
     - Codes found in section 0 and transferred in section 1 give
       IS = -0.44 uA; run before cal transfers reset codes.
     - Serious
     - Each code keeps its section and a valid bit; ``ibsec`` changes only at a
       slot boundary; a mismatch skips the transfer and raises ``search_req``.
     - Logic testbench cases (section change in a run, run before cal),
       pending with the logic testbench.
   * - R9
     - An undegenerated IB source gives about 50 pA of thermal noise at
       fast_hot and needs over 1,000 um2 of gate for its flicker.
     - Serious
     - A poly resistor of about 0.3 V in each leg, the reference leg's noise
       counted, and a noise split of 50, 45, 32 and 15 pA.
     - ``noise`` testbench's contributor figures at every corner. Covered.
   * - R10
     - The OTA's flicker line needs several hundred um2 of input gate, while
       the hold's tunnelling line allows well under 1 um2 in inversion.
     - Serious
     - Settle the size by an .op and .noise sweep at fast_hot; if no size meets
       both rows, the held-bias error wins.
     - Design note "OTA input size", and the ``hold`` and ``noise``
       testbenches at every corner. Covered.
   * - m1
     - The IB source had 0.575 V of headroom against 0.58 V at the top of the
       window.
     - Minor
     - IB lowered 2 %, so VBn stays at or below 0.49 V.
     - ``loop`` testbench at the top of each section. Covered.
   * - m2
     - The two hold budget lines disagreed (0.3 against 0.5 mV).
     - Minor
     - Injection 0.2 mV; the loop budget carries 60 us of leakage.
     - ``hold`` testbench. Covered.
   * - m3
     - kT/C of CB is 57 uV at fast_hot, 440 pA at 130 kohm once a frame, and
       was not stated.
     - Minor
     - Stated in the datasheet with the corner values.
     - Datasheet, pending with the datasheet.
   * - m4
     - Full scale is smaller at bcs and was stated only at typical.
     - Minor
     - Full scale stated at bcs (150 nA).
     - ``swing`` and ``linearity`` testbenches. Covered.
   * - m5
     - The switch's leakage budget closes only because the bias ramp never
       drops below 0.20 V.
     - Minor
     - The 0.20 V floor is a rule of the ramp; the sequencer parks the count at
       0 (0.20 V) outside the transfer.
     - ``hold`` testbench returns the ramp to 0.20 V. Covered.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 32.5 C, section 3 and RB +10 % the bolometer warms 0.49 K in 20 us,
       so IS runs from -23.5 to +23.5 nA across the integration. The injection
       NMOS cannot sink the negative half, and the code reads about 36 codes
       high with no flag.
     - Serious
     - Each pedestal adds 20 us of self-heating at the cold edge of its section
       with the pixel at RB +10 %: 111, 110, 112 and 116 codes. Full scale grows
       to 180 nA at bcs (CINT 36.2 x 36.2 um), and the mirror's noise grows
       with the 0 K current.
     - Row ``function_section_edge``: the cell testbench, with its -0.5 K slot
       and the pixel at RB +10 %, at 32.5 C in section 3. Covered.
   * - S2
     - The hold testbench ran only at the top of the window, where the dummy's
       tunnelling is smallest and the leakage terms cancel.
     - Serious
     - The hold testbench runs at the lowest and the highest held level of the
       corner's section, pedestal included, and reports the larger error.
     - ``hold`` testbench. Covered.
   * - S3
     - An update window that misses keeps a valid code and uses the same
       window again, so the pixel is never acquired again.
     - Serious
     - After a miss the pixel's valid bit is cleared and its window steps down
       (trip at the first sample) or up (no trip) each frame until it trips
       inside, then re-centres.
     - Logic testbench case, pending with the logic testbench.
   * - S4
     - sel was undefined during the transfer; held high, it heats the bolometer
       up to 4 us longer than in the search.
     - Moderate
     - sel stays low through the transfer and rises with IB at the start of
       the settle phase, so heating starts at the same point as in the search.
     - ``cell`` testbench at every corner. Covered.

Review of the first cut
-----------------------

A review of the landed first cut re-ran the cell testbench with waveforms and ran small
decks of its own. Its findings, and the items of the same review that concern the
testbenches, are below. The figures of each covering run are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The IB marker of the cell testbench also covered the three steps after the search
       window, where the injection device conducts, so IB read 2.7 nA high at slow_cold
       and every bias error 1.3 to 1.8 mV too negative. Corrected, the errors were a
       systematic +1.1 to +1.8 mV.
     - Serious
     - IB is read in a slot of its own with the scene 3 K cold, where the injection
       device is cut off, over exactly the steps of the 0 K slot's integration; the figure
       script fails when the current under the marker is not flat to 1 nA. The offset was
       the search's latency: the sequencer takes ``ACQ_LATENCY`` codes (25 since the 70 us
       settle) back at the transfer, which centres the errors at -0.79 to +0.83 mV extracted
       (design notes, Search latency taken back at the transfer).
     - ``cell`` testbench at every corner and ``function_section_edge``; the test of
       ``cell_figures`` with a 24 nA step under the marker.
   * - F2
     - The hold switch MS (0.3/0.13) barely conducts at the top of the window at
       slow_cold and opens half a step after the windowed transfer's jump: -7.5 mV at
       3 sigma of its threshold.
     - Serious
     - MS is 0.6/0.13 with its dummy 0.3/0.13, and a windowed transfer dwells 8 steps
       (2 us) on its target before ``phi_b`` falls. The hold testbench replays the
       search's staircase (acquired) and the transfer's, after the previous pixel's
       transfer to the other end of the section, and holds 2.08 ms.
     - ``hold`` testbench at every corner on the core, and the row
       ``held_bias_mismatch`` (8 fixed-seed samples at slow_cold).
   * - F3
     - The output mirror starts every slot cut off: ``in`` floats towards vdd through the
       transfer, the loop recovers slowly at a few nA, and x (about 0.7 pF of nine 4u/8u
       gates) settles through a 4 to 14 us pole. -11 LSB at 9.3 nA.
     - Serious
     - The settle phase is 70 us (the search window's centre moved with it to 90 us after
       IB on) and the mirror's units are 2u/4u, which puts x's pole near 1 us at 5 nA.
       A 30 us settle still missed at fast_hot (-1.70 LSB at 5 nA) and at the hot
       crossings (Design notes, Settle of 70 us).
     - Row ``mirror_start`` (testbench ``start``): an integration after a 200 us transfer
       against one with the loop settled, IS of 5, 10, 15 and 20 nA, at every corner.
       Met extracted: 0.0001, 0.023 and 0.167 LSB at typ, slow_cold and fast_hot
       (``signoff run signoff/rajir.toml``), and at every crossing (Design notes,
       Crossings).
   * - F4
     - The noise row is out of reach with one sg13_lv gate on the hold.
     - Serious
     - A fourth attempt as the best trade: CB takes the free MIM area of the drawn core
       (four plates) and the pair is the largest that keeps the held-bias error within
       1 mV; the bound is in the design notes (Noise).
     - ``noise`` testbench at every corner; ``make hold-leakage``.
   * - F5
     - The hold testbench read device currents by instance name, which extraction renames.
     - Moderate
     - The row's testbench reads node voltages and port currents only; the per-device
       table is ``make hold-leakage``, on the schematic.
     - ``hold`` testbench on the extracted core (``signoff/rajir_core.toml``).
   * - F6
     - The loop testbench drove ``out`` inside rajir_bdi, which an extracted leaf does not
       offer.
     - Moderate
     - The OTA is its own leaf (``rajir_ota``); the loop is broken at the port ``out``
       between it and ``rajir_bdi``, in the slot and in the search configuration.
     - ``loop`` testbench at every corner (``pm_slot_deg``, ``pm_search_deg``).
   * - F7
     - The cell testbench started from ngspice's transient fallback.
     - Minor
     - The testbench closes the hold switch, selects pixel 0 and resets CINT for the
       first microsecond, so the operating point converges by gmin stepping; the
       design notes (Start of the cell testbench) say why nothing can start wrong.
     - ``cell`` testbench logs at every corner.
   * - F8
     - A pixel whose decision lands after a window's end is never acquired.
     - Serious
     - Windows share 8 codes, judge ``acq`` 64 steps more, and re-centre three quarters of the way.
     - Rows ``acquire_logic``, ``acquire_cell`` and the two latency rows.

Crossed corners
---------------

Each block's shortest testbench ran once, outside CI, at ten crossings of the
specification's ranges that the three locked corners do not cover (``make
crossings``). The design notes (Crossings) give the figures and what failed.
