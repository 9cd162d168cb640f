Design notes
============

These notes describe how each block was sized and record every failure met
while the cell was designed, with its cause and the fix that was taken. The
sequencer and the cell testbench come first, then the blocks along the signal
path.

Pixel switches
--------------

Each of the sixteen switches in ``rajir_pixsel`` is a 2u/0.25u NMOS behind a
pair of minimum inverters. An operating point at slow_cold (ss, -20 C, 1.08 V)
with ``in`` at 0.5 V gives 5.0 kohm on, which drops 13 mV at 2.6 uA. At fast_hot
(ff, 50 C) the fifteen switches that are off leak 37 nA from ``in`` at 0.49 V;
a length of 0.13 um would leak 8.5 nA but has 20 kohm on, because the kit's
threshold rises at the shortest length. Both the drop and the leakage are the
same in the search and in the slot, so they cancel as IB does.

Sequencer and cell testbench
----------------------------

Hold switch released on the ramp's own edge
   The first sequencer dropped ``phi_b`` on the clock edge that also moved the
   count past code + pedestal, so the ramp DAC (1 kohm and 1 pF, about 1 ns)
   and the hold switch's driver raced and CB could take part of the next
   97.66 uV step. ``phi_b`` now comes from a falling-edge flip-flop: the count
   reaches code + pedestal on a rising edge and the switch opens half a step
   later, while the ramp is still.

Mode decided before the host could change it
   The slot's phase (search, transfer or idle) was chosen on the boundary edge,
   which is also the edge that raises ``frame_start``, so a host that changes
   ``cal``, ``run`` or the section while the clock is paused could only reach
   the slot after next. Each slot now starts with one idle step in which the
   sequencer latches the section and chooses the phase.

d_cosim passes 32 bits of a port
   A 64-bit output port reached ngspice as its low 32 bits, placed on the first
   32 nodes of the list, with both Icarus (``ivlng``) and Verilator. Every
   d_cosim port of the project is therefore 32 bits or narrower, and nodes are
   listed most significant bit first. ``rajir_seq_cosim`` has one input vector
   and two output vectors (cell controls, and count with results), and the
   settings that stay fixed through a run are parameters. The cell testbench's
   host has one input and one output vector of 32 bits, so only the two pixels
   in use get select lines.

Co-simulation that runs ahead of ngspice
   d_cosim runs the digital model at every converged step, before ngspice has
   accepted it, and cannot take the model back when the step is rejected. With
   Icarus and a clock made by Verilog delays, ngspice stepped up to 20 us past
   several clock edges at once, and every rejected step printed ``time
   reversal`` errors, which void a run. A Verilator model that only reacts to
   its inputs has no time of its own, so the clock now comes from a gated ring
   of XSPICE gates whose edges are events. A buffer puts an analog breakpoint
   10 ns before every clock edge, so the step into an edge is short and rarely
   rejected; without it a run at 20 us of maximum step stopped with ``timestep
   too small`` after such a rejection. The host pauses the clock for 31 ms by
   gating the ring, and a 31 ms digital delay releases it.

File input in a Verilator model under d_cosim
   ``$fopen`` and ``$fscanf`` in the host crashed ngspice with a double free, as
   the shim frees the Verilated context after setup. The host now gets the
   section, the search speed and the two starting hints as static input bits,
   which the testbench computes from the corner's temperature and section.
   ``$display`` works and prints the codes.

Pedestal without self-heating
   The first pedestals (91, 83, 75 and 69 codes) covered 2 mV of bias error and
   0.5 K of cooling, but not the self-heating inside the integration. The
   integration's middle falls 30 us after IB turns on, as the search's decision
   does, so the mean IS is right, but the bolometer warms for 20 us on either
   side of it. At the cold edge of section 3 (32.5 C, RB +10 %, 0.49 V) that is
   4.6 mV of IS x RB, so a -0.5 K slot with -2 mV of error drove IS below zero at
   the start of the integration. The injection NMOS cannot sink that current,
   and the code came out high with no flag. Each pedestal now adds 20 us of
   self-heating at the cold edge of its section with the pixel at RB +10 %:
   111, 110, 112 and 116 codes. Full scale had to grow with it, from 150 to
   180 nA of IS at the bcs corner, so CINT is now 36.2 x 36.2 um (1.776 pF at
   bcs, N x CINT = 14.2 pF). The mirror's share of the noise grows with the 0 K
   current. The row ``function_section_edge`` runs the cell at 32.5 C in
   section 3.

Sequencer not reset in co-simulation
   The host first held ``rst_n`` low from time 0 with no clock edge. Under
   d_cosim the asynchronous reset never saw a falling edge and the sequencer
   started from unknown state. The host now clocks four edges with ``rst_n``
   low.

Unknown host outputs read as half a volt
   The dac bridges turned the host's unknown outputs at time 0 into 0.5 V, which
   the marker integrals counted as time. The bridges now map an unknown level
   to 0 V.

Bolometer current as a ratio of two solved nodes
   The first model divided the pixel voltage by a resistance node of its own,
   which is 0 V in the first operating-point iteration, and ``in`` became NaN.
   The conductance is now a function of the temperature nodes only, and the
   resistance node is written for the testbench to read.

Comparisons in the ngspice control language
   ``if a < b`` in a ``.control`` block is read as input redirection. The
   testbench uses ``lt`` and ``gt``, and a measurement that cannot be made
   (a marker that never asserted, a host that did not finish) prints
   ``cell_failures = 1`` instead of a figure.

A vector called value
   In the cell testbench, ``let value = integral[last]`` after the transient
   gave 1 for every integral, while the same lines in a small deck worked. The
   vector is now called ``total``.

Front end: injection loop, replica trip and bias hold
-----------------------------------------------------

Injection loop (rajir_bdi)
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bolometer node ``in`` is held at the sampled bias by a five-transistor OTA
and the injection NMOS MI, which works as a source follower into ``in``. The OTA
has a PMOS pair with its n-well on the tail, an NMOS mirror load and a PMOS
tail. M2 takes ``hold`` on the diode side and M1 takes ``in`` on the output
side, so a hold level above ``in`` raises the gate of MI. The tail current
(about 100 nA) is a 1:1 copy of a 1u/2u unit on ``vbn`` through the PMOS diode
MPB. When ``ota_en`` is low, MNBS opens the unit, MPBU pulls the tail gate to
vdd and MNO pulls ``out`` to vss, so MI is off.

During a slot (``acq_en`` low) MI carries IS from ``x`` into ``in`` through
MIS, a PMOS switch that is on. The compensation capacitor CC (0.15 pF) on
``out`` sets the loop's unity-gain frequency between 270 kHz and 1.1 MHz over
the loop cases, which keeps the phase margin near 78 degrees or more.

================  ==========  ===================================================
port              direction   use
================  ==========  ===================================================
vdd, vss          supply
hold              in          OTA (+) input, gate of M2 only
in                inout       bolometer node: OTA (-) input, MI and MR sources, the sink
x                 inout       mirror input, reached through MIS
vbn               in          gate voltage of the 100 nA unit from rajir_bias
ota_en            in          high turns the OTA on
acq_en            in          high turns the trip digitiser on and opens MIS
acq               out         high when the replica current exceeds the trip current
================  ==========  ===================================================

==============  ==============  ==============================================================
device          size            reason
==============  ==============  ==============================================================
M1, M2          0.3u/0.5u       M2's gate current into ``hold`` stays under the 0.26 pA line at fast_hot (see Input pair size)
M3, M4          0.2u/8u         strong inversion, the highest output resistance an NMOS gives here (OTA gain about 35 dB)
MPB, MPT        2u/1u           1:1 tail copy of the 1u/2u unit on ``vbn``
CC              10u x 10u       0.15 pF, phase margin about 78 degrees in the worst case
MI              4u/1u           0.32 V of Vgs at 150 nA with body effect at slow_cold
MIS             2u/0.13u        1 mV drop at 150 nA
MR              1u/1u           replica at a quarter of MI, so it trips at the current density MI has in a slot
MPA, MPC        2u/2u           1:1 copy of the replica current onto ``trip``
MNT1/2, MNS1/2  0.5u/20u x 2    trip current and sink, each two devices in series (about 8 nA, 20 um2 a stack)
MPR, MNR        0.6u, 0.15u/1u  reader inverter with a high threshold, for a shorter swing on ``trip``
==============  ==============  ==============================================================

Junction areas are left at zero so that the kit's subcircuits compute them from
w and ng. Wire loads of 2 to 6 fF are placed on ``out``, ``d2``, ``tail``, ``xi``,
``rd`` and ``trip``.

Headroom at slow_cold is tightest in the loop case with RB = 610 kohm at full
scale, where ``in`` is 0.539 V. There the tail sits at 0.991 V (0.089 V across
MPT), ``out`` at 0.859 V (0.13 V across M1, 0.32 V of Vgs on MI) and ``x`` at
0.691 V, so ``x`` - ``in`` is 0.15 V with the real mirror.

Replica trip digitiser
~~~~~~~~~~~~~~~~~~~~~~

The acquisition decides on current, not on the OTA output voltage. While
``acq_en`` is high:

* MIS opens the drain of MI, so the replica MR alone closes the loop;
* MR's current is copied by MPA and MPC onto ``trip`` and compared with the trip
  current of the stack MNT1, MNT2;
* an identical stack MNS1, MNS2 draws the same current from ``in``;
* the reader MPR, MNR and the buffer MPQ, MNQ turn ``trip`` into ``acq``.

The replica's own current flows into ``in``, and the sink returns it, so the
trip happens where the bolometer carries exactly IB (IS = 0), not at IS = trip
current. The trip error is then the mismatch between the two stacks and the
PMOS copy, not the trip current times RB. Because MIS removes MI, the
replica-to-injection ratio does not enter either. MR is sized so that at the
trip (about 8 nA) it runs at the current density MI has with the pedestal
current, which puts the OTA output at nearly the same voltage in the search
and in the slot. This matters because the OTA gain is only about 35 dB, so the
OTA's input offset moves by 1/56 of any change of its output voltage.

==================  ===========  ===========  ===========
quantity            slow_cold    typ          fast_hot
==================  ===========  ===========  ===========
trip current        10.1 nA      8.0 nA       7.2 nA
sink current        10.0 nA      7.7 nA       6.8 nA
==================  ===========  ===========  ===========

The kit's mismatch coefficients (3.9 mV um for NMOS, 2.2 mV um for PMOS) give
about 3.7 % between the two stacks and 4.7 % between MPA and MPC, so the trip
point has a spread of about 0.6 nA (one sigma). At 670 kohm that is 0.4 mV of
bias, within the 0.6 mV acquisition line at one sigma but not at two. A 4u/4u
copy pair would lower it to about 0.3 mV and adds 0.1 to 0.2 mV of latency, so
it was not taken. No mismatch run was made.

When ``acq_en`` is low, MPS and the stack switches are off, MNTP holds ``trip``
low and ``acq`` is low. The digitiser draws about 34 nA while it is on.

Search direction and speed
^^^^^^^^^^^^^^^^^^^^^^^^^^

A scratch transient stepped the bias ramp through the trip with the hold
tracking, ideal IB, RB fixed, and a PMOS diode standing in for the mirror. The
hold was then set to the code at which ``acq`` changed plus the pedestal, with
``acq_en`` low, and the bias error is ``in`` less IB x RB less the pedestal. It
contains acquisition, latency and the loop's static error, and no droop or
quantisation.

===========  ======  ============  ============  ==============  ==============
corner       RB      up, 1 step    up, 2 steps   down, 1 step    down, 2 steps
===========  ======  ============  ============  ==============  ==============
slow_cold    670 k   +2.07 mV      +1.51 mV      -0.81 mV        -0.25 mV
typ          200 k   +2.17 mV      +1.08 mV      -1.27 mV        -0.73 mV
fast_hot     117 k   +1.81 mV      +0.83 mV      -1.62 mV        -1.01 mV
===========  ======  ============  ============  ==============  ==============

The loop needs two steps per code. The latency is about 0.6 mV at two steps
and 1.2 mV at one, which exceeds the 0.3 mV line in either case. It comes from
the loop itself: at the trip the replica carries only 8 nA, so the follower
gain and the loop bandwidth are far lower than in a slot. Doubling the copy
onto ``trip`` and a faster reader did not change it.

A search that counts up starts each window with the injection device off,
because the hold is below the bias. The OTA output then sits at vss and has to
climb 0.4 to 0.6 V before the replica conducts, which adds to the latency. The
sink keeps the loop closed down to RB x 8 nA below the trip (1 to 5 mV), which
limits this. A search that counts down keeps the loop closed in the whole
window and gives the smaller errors above, and averaging an up and a down
decision would cancel most of the latency.

Bias hold (rajir_hold)
~~~~~~~~~~~~~~~~~~~~~~

CB (31.6u x 31.6u of cap_cmim, 1.50 pF nominal and 1.35 pF at bcs) is charged
from ``ramp_bias`` through the NMOS switch MS and holds the level on its top
plate. The half-size dummy MD has its source and drain on ``hold``. The phase
driver makes ``ph`` for MS from ``phi_b`` through two inverters, and ``dgu``
one inverter later, so MD turns on only after MS has opened.

MD's high level comes from a reduced local rail: three stacked NMOS followers
(MDU1 to MDU3) pull ``dg`` up, and the off-state leakage of the wide pull-down
MDL holds it about 0.27 V below vdd at fast_hot (1.054 V). At full vdd the
dummy's gate tunnelling would be 0.9 to 1.4 pA at fast_hot, five times its line.
The leakage that sets the level costs about 3.4 nA at typ while the hold is
open.

=============  =============  ===========================================================
device         size           reason
=============  =============  ===========================================================
MS             0.3u/0.13u     minimum length leaks least (the kit shows reverse short-channel behaviour); 250 kohm at 0.5 V, slow_cold
MD             0.15u/0.13u    half of MS
MDU1 to MDU3   0.15u/0.13u    three followers in series set the dummy's reduced level
MDL            1u/0.13u       leaks enough to hold ``dg`` down to that level
CB             31.6u x 31.6u  1.35 pF at bcs, 1 pA for 2.08 ms is 1.54 mV
=============  =============  ===========================================================

MS has its drain on ``hold``, so the device is not swapped while it holds and
its terminal currents read the right way round. With 250 kohm on 1.65 pF (wcs)
the hold tracks with a time constant of 0.42 us at slow_cold and 0.5 V, which
is a lag of 0.16 mV on a ramp of one code per step. The sequencer opens the
hold half a step after the last code of the transfer, so about 0.15 mV of that
lag is still on CB at that corner. Holding the count on the target for two
steps before ``phi_b`` falls would remove it.

Held-bias error
~~~~~~~~~~~~~~~

The hold bench runs rajir_hold with rajir_bdi attached and on, the real IB
source, pixel switch, mirror and bias, at the lowest and the highest held level
of the corner's section. It trims the bolometer resistance until IS is the
pedestal current, opens the hold with the ramp at the held level, returns the
ramp to 0.20 V and reads the hold 2.08 ms later. You run it from the project
root with ``signoff sim signoff/rajir.toml hold --corner typ`` (and
``slow_cold``, ``fast_hot``). The table is from ``signoff run
signoff/rajir.toml`` with the pedestals of 111, 110, 112 and 116 codes.

===========  ==================  ==============  ===============  ===============
corner       held levels         error, low      error, high      hold.error_mv
===========  ==================  ==============  ===============  ===============
typ          0.3232, 0.3926 V    -0.052 mV       -0.025 mV        -0.052 mV
slow_cold    0.4119, 0.5010 V    +0.012 mV       +0.013 mV        +0.013 mV
fast_hot     0.3028, 0.3676 V    -0.361 mV       -0.117 mV        -0.361 mV
===========  ==================  ==============  ===============  ===============

The bench also prints each device's current into ``hold`` at the high level.
With the earlier pedestals their sum agreed with the droop of CB to within 4 %
at typ and fast_hot (0.054 against 0.052 pA, 0.122 against 0.121 pA).

Hold-node currents at fast_hot (R1)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

This record is an operating point of rajir_hold with rajir_bdi attached and in
regulation, at fast_hot, with ``phi_b`` low, ``ramp_bias`` at 0.20 V and ``hold``
held at each end of section 3's window. Currents are into ``hold``; a positive
current raises it. The last column converts the current to millivolts after
2.08 ms on 1.353 pF.

===================================  ===============  ===============  ===========  ============
device and path                      hold 0.3630 V    hold 0.2982 V    line         worst
===================================  ===============  ===============  ===========  ============
MD gate tunnelling (``dg`` 1.054 V)  +0.175 pA        +0.270 pA        0.5 mV       0.42 mV
M2 gate (OTA input)                  +0.135 pA        +0.170 pA        0.4 mV       0.26 mV
MS channel, to ``ramp_bias``         -0.145 pA        -0.126 pA
MS gate-drain overlap, to ``ph``     -0.041 pA        -0.026 pA
MS total                             -0.186 pA        -0.152 pA        0.4 mV       0.29 mV
junctions (MD bulk, MS drain)        -0.002 pA        -0.002 pA        0.1 mV       0.004 mV
sum                                  +0.122 pA        +0.286 pA                     0.44 mV
===================================  ===============  ===============  ===========  ============

M2's gate current splits into 0.185 pA through the gate-source overlap,
-0.050 pA (high level) or -0.015 pA (low level) through the gate-drain overlap
and 0.026 pA through the channel. Charge injection and feedthrough at opening
are 0.04 to 0.06 mV at every corner (line 0.2 mV). Every line of the budget is
met at fast_hot.

Input pair size (R10)
~~~~~~~~~~~~~~~~~~~~~

The pair was swept at fast_hot on the leaf's own netlist, with everything else
as drawn. The gate current is M2's at the top and the bottom of section 3's
window with IS at the pedestal current. The noise is the readout-referred IS
noise of rajir_bdi alone at RB = 130 kohm, weighted by the 40 us window from
1 Hz to 100 MHz, with IB, the bolometer and ``x`` noiseless.

=========  =========  ===========  =============  ================  ===========
W          L          area         gate, top      gate, bottom      noise
=========  =========  ===========  =============  ================  ===========
0.3 um     0.13 um    0.04 um2     0.085 pA       0.119 pA          3.27 nA
0.3 um     0.5 um     0.15 um2     0.129 pA       0.163 pA          1.89 nA
1 um       0.5 um     0.50 um2     0.318 pA       0.438 pA          1.01 nA
3 um       0.5 um     1.5 um2      0.64 pA        1.01 pA           0.59 nA
10 um      0.5 um     5 um2        1.15 pA        2.37 pA           0.32 nA
1 um       2 um       2 um2        0.92 pA        1.05 pA           0.58 nA
10 um      2 um       20 um2       2.6 pA         3.9 pA            0.25 nA
30 um      2 um       60 um2       9.0 pA         12.7 pA           0.22 nA
100 um     5 um       500 um2      67 pA          79 pA             0.21 nA
=========  =========  ===========  =============  ================  ===========

The gate current grows with the pair's width (mostly gate-source overlap
tunnelling) and its noise falls with area, as flicker. Only the two smallest
pairs keep the gate current under the 0.26 pA line, and they leave 1.9 to
3.3 nA of noise against the OTA's 45 pA line. Above 20 um2 the load's flicker
(0.11 nA from each of M3 and M4 at 500 um2) sets a floor, so 45 pA would also
need a load of several hundred um2, while the pair alone would then put about
70 pA on the hold node. No size meets both rows. The held-bias error wins:
the pair is 0.3u/0.5u, and the OTA contributes 1.9 nA at fast_hot, which fails
the noise row of the specification by a factor of about 24 on its own.

Raising the tail current from 170 nA to 1.3 uA in an earlier sweep of the same
kind did not lower the noise, because flicker dominates, and it raised the gate
current.

Loop phase margin
~~~~~~~~~~~~~~~~~

The loop bench breaks the loop at the OTA output with two copies of rajir_bdi at
the same operating point. In one, the OTA output net is driven from a source
through a resistor that is open while the loop settles and 1 mohm for the AC
run, which gives the follower with its real load. In the other, ``in`` is driven,
which gives the OTA with its own load. The loop gain is the negative product.
Each case uses the real IB source at its section, the pixel switch, the mirror
and a bolometer resistor, with the hold trimmed until IS is the pedestal
current or 180 nA. ``tools/loop_margin.py`` finds the first fall through unity
and fails when there is none. You run it with ``signoff sim signoff/rajir.toml
loop --corner typ``. The table is from ``signoff run signoff/rajir.toml``,
with the pedestals of 111, 110, 112 and 116 codes and 180 nA at full scale.

=====================  ==========  ==========  ==========
                       typ         slow_cold   fast_hot
=====================  ==========  ==========  ==========
loop.pm_deg            79.49       80.43       78.28
worst case             610 k, fs   610 k, fs   610 k, fs
lowest unity gain      393 kHz     412 kHz     415 kHz
DC loop gain           23 - 28 dB  24 - 29 dB  22 - 27 dB
=====================  ==========  ==========  ==========

A closed-loop step of 1 mV on the hold at fast_hot, 610 kohm and 150 nA (the
lowest margin) showed 0.01 % overshoot, which agrees with the margin.

Open points
~~~~~~~~~~~

* The OTA gain (about 35 dB) is set by the NMOS load's output resistance,
  which stays near 2 to 7 V of Early voltage at any length in this kit. The
  loop gain in a slot is therefore 19 to 29 dB, so the loop's static error and
  the pedestal's transfer are part of the search results above.
* The noise row fails on the OTA's flicker, as recorded under Input pair size.
* The search latency line (0.3 mV) is not met; the best figure is about
  0.6 mV at two steps per code.
* With both enables low, rajir_bdi leaks about 8 nA at typ through its
  minimum-length buffers and switches, and rajir_hold about 3.4 nA.
* The loop bench drives the internal net ``out`` of rajir_bdi, and the hold
  bench reads device currents by instance name, so both need the schematic
  netlist or the same names after extraction.

IB source, output mirror and bias
---------------------------------

IB source (rajir_ibsrc)
~~~~~~~~~~~~~~~~~~~~~~~

The IB source is a degenerated, cascoded PMOS copy of the 0.5 uA that the
bench sinks from ``ibref``. The reference leg carries ``ibref`` from vdd
through RREF (600 kohm of rppd, 0.3 V), a replica of the section switch, the
diode MPREF and the cascode MCREF. RC (rhigh, 190 kohm) between the gate line
``vg`` and ``ibref`` puts MPREF's drain about 0.1 V below its source, and
``ibref`` itself biases the cascode gates. The reference is always on and draws
0.6 uW.

A single leg device MPLEG and cascode MCLEG serve all four sections. The
section selects a tap of one rppd string (RS3 to RS0), so IB is set by the ratio
of RREF to the tapped resistance, and a resistor ratio is what tracks over
process and temperature. The taps were trimmed at typ for the difference
between MPLEG's Vsg at each IB and MPREF's at 0.5 uA. Each section switch is
sized to the inverse of its resistance, so its on-resistance is the same share
of every tap, and MSWREF repeats that share in the reference.

When every ``ibsec`` is low, MCLEG's gate is pulled to ``sref`` (off, with a
0.4 V swing instead of 0.8 V to vdd) and MKEEP holds the leg's source at
``sref``. The leg then turns on without moving its source, which removed most of
the charge kick on ``vg``. IB is off with the output at high impedance (11 pA of
leakage at typ, 0.18 nA at fast_hot).

========  =========================================================
device    size and reason
========  =========================================================
RREF      600 kohm rppd, 0.3 V at 0.5 uA, in rppd for its low flicker and +/-10 % spread
RS3..RS0  110, 263 ... 440 kohm at the taps, 0.3 V less the Vsg difference
MPREF     24u/6u (ng 4), 144 um2 for flicker, small enough for ``vg`` to settle in 2 us
MPLEG     48u/4.5u (ng 6), 216 um2, W/L 2.7 times MPREF's to centre the four current densities
MCREF     32u/0.5u, wide so that its Vsg sits below MPREF's and RC stays small
MCLEG     16u/0.5u, small gate charge for the switch-on kick on ``ibref``
RC        190 kohm rhigh, 0.1 V of drain headroom for MPREF and MPLEG
========  =========================================================

The table gives IB against its target with ``in`` at 0.25 V. Moving ``in`` to
0.5 V changes IB by less than 0.04 % at every corner, including 1.08 V, so the
source holds IB with vdd - in = 0.58 V.

=================  =========  =========  =========  =========
corner             section 0  section 1  section 2  section 3
=================  =========  =========  =========  =========
typ                +0.00 %    +0.00 %    +0.00 %    +0.00 %
slow_cold          -1.66 %    -0.65 %    +0.36 %    +1.39 %
fast_hot           +1.07 %    +0.22 %    -0.62 %    -1.49 %
ss, 50 C, 1.08 V   -0.61 %    -0.36 %    -0.10 %    +0.16 %
ff, -20 C, 1.08 V  -0.36 %    -0.28 %    -0.23 %    -0.21 %
=================  =========  =========  =========  =========

With ``in`` held at 0.35 V and ``ibsec`` driven through 1 kohm with 2 ns edges,
IB is within 0.8 % of its final value 2 us after ``ibsec`` rises and within
0.075 % after 5 us (typ sections 0 and 2, slow_cold section 0, fast_hot
section 3). The settling is the recovery of ``vg`` through RREF, so larger
gate areas, which would lower flicker, slow it down.

Output mirror (rajir_mirror)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror is a PMOS low-voltage cascode with eight input units and one
output unit of 4u/8u, each its own instance so that each draws its own
mismatch. The units stay in weak inversion, which keeps ``x`` at 0.68 V with
200 nA at slow_cold (the injection NMOS needs 0.62 V with ``in`` at 0.5 V).
W/L = 0.5 keeps the input units saturated down to 15 nA at fast_hot, where the
ratio is at most 0.55 % high. Between 15 and 200 nA and ``imir`` from 0 to
0.55 V, the ratio is within 0.06 % of 8 at the other corners. The cascodes run at equal
current density, so ``na`` and ``nb`` match, and the output cascode keeps more
than 0.3 V across it at 0.55 V and slow_cold.

Bias (rajir_bias)
~~~~~~~~~~~~~~~~~

``vbn`` keeps its definition. The ``vbpc`` branch was kept as drawn: it puts
``vbpc`` at 0.715 V at typ, 0.541 V at slow_cold and 0.891 V at fast_hot, which
leaves the mirror units 0.14 to 0.22 V of drain voltage. Wire loads were added
on ``vbn`` and ``vbpc``.

Noise
~~~~~

You run the noise bench with ``signoff sim signoff/rajir.toml noise --corner
typ`` (or ``slow_cold``, ``fast_hot``). The bench (``benches/noise.sp``) sets
the hold so that IS is the pedestal over RB, as the search and the pedestal
leave it, and runs .noise with every device's own spectrum. ``tools/noise_window.py`` refers each
spectrum to IS through the transfer at 1 Hz, weights it by the sinc^2 of the
40 us window from 1 Hz to 100 MHz, and adds the devices of each block. It fails
when the device powers do not add up to the total, when a group has no device,
or when the reference resistors make no noise.

The bench printed these figures in ``signoff run signoff/rajir.toml``
(schematic, with the pedestals of 111, 110, 112 and 116 codes). The transfer
from IS to ``imir`` is 0.119 to 0.121 rather than 1/8, because part of IS goes
into RB through the loop's finite gain, and every figure is referred through
the measured transfer.

=================  =========  =========  =========  ======
figure             slow_cold  typ        fast_hot   line
=================  =========  =========  =========  ======
noise_pa           404.2      1329.0     2061.8     80
noise_ib_pa        31.9       78.2       121.2      50
noise_ota_pa       401.2      1324.9     2055.7     45
noise_mirror_pa    37.1       68.5       100.4      32
noise_bias_pa      0.2        1.5        3.5        15
noise_switch_pa    1.8        3.8        14.2
noise_other_pa     1.8        5.0        7.7
is_na              17.9       54.8       87.0
=================  =========  =========  =========  ======

The split below is for the IB source on its own, with its output into an
ideal 0.35 V, which is how the R9 fix was judged.

=================  =========  =========  =========
IB source part     slow_cold  typ        fast_hot
=================  =========  =========  =========
RREF               19.9 pA    57.2 pA    90.0 pA
MPREF              11.3 pA    34.3 pA    55.8 pA
string RS3 to RS0  17.6 pA    31.2 pA    40.2 pA
MPLEG              9.3 pA     25.3 pA    38.0 pA
section switches   10.8 pA    8.8 pA     9.5 pA
others             2.0 pA     6.4 pA     20.8 pA
total              32.3 pA    78.6 pA    121.7 pA
=================  =========  =========  =========

The IB line of 50 pA is met at slow_cold only. The leg's own string and device
give 40 pA at typ and 55 pA at fast_hot, where the string alone is 4kT IB / Vr
over the window's 12.5 kHz, or 40 pA for 0.27 V. The reference is the larger
part. Its resistor's thermal noise reaches the leg through the gate line, and
with equal drops in reference and leg it gives an output power of
4kT IB^2 / (Iref Vr), which is IB / Iref times the string's. With Iref =
0.5 uA that factor is 3.5 at typ and 5 at fast_hot. A filtered gate line does
not help, because a filter whose corner lies below the window's bandwidth
leaves its own kT/C on ``vg``: 47 uV on 2 pF, which is about 380 pA of IB at
fast_hot. Flicker of MPREF and MPLEG is the next term, and the gate areas that
would remove it slow IB's settling beyond 2 us, since the gate line is charged
through 600 kohm.

To meet the line at typ, the reference must carry more current than the leg
it feeds. The same leaf with a 5 uA reference (RREF of 60 kohm) and four times
the gate area in MPREF and MPLEG gave 44 pA at typ, 65 pA at fast_hot and
23 pA at slow_cold, and IB settled within 0.03 % in 2 us. That reference costs
6 uW if it stays on, so it would have to be gated with ``ibsec``, which the
bench's ``ibref`` cannot do today. At fast_hot the string's own 40 pA also
needs more than 0.3 V of degeneration, which the 0.58 V of headroom at 1.08 V
does not leave.

The mirror's share is set by the output unit's channel noise, referred to IS
with a gain of 8. In the kit's model that noise is about 1.9 times 2qI in
weak inversion (the model books part of it as ``igig``, which stays flat down
to 1 Hz even with the gate on an ideal source), so the mirror gives 57 pA at
typ and 84 pA at fast_hot against the 32 pA line, with the output unit's
flicker about a third of it. Degeneration cannot help, because the
drop it needs at the 0 K current becomes four times larger at full scale and
``x`` has no room for it.

Integrator and comparator
-------------------------

The mirror output ``imir`` charges CINT for the 160 steps of integration. CINT
then holds while the comparator compares ``vint`` with the conversion ramp,
and the count of the step in which ``cmp`` rises is the code. Both leaves are
drawn in xschem (``rajir_integrator`` and ``rajir_comparator``), and every
control input passes through an inverter pair, or a chain of three, inside its
leaf.

Integrator
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     -
   * - imir
     - in
     - Mirror output, IS/8
   * - vint
     - out
     - Top plate of CINT, 0 V after reset
   * - int_rst
     - in
     - High: CINT shorted to vss
   * - int_en
     - in
     - High: imir connected to vint. Low: stop switch open, imir parked at vss

.. list-table::
   :header-rows: 1
   :widths: 16 18 50

   * - Device
     - Size (W/L, um)
     - Reason
   * - CINT
     - cap_cmim 36.2 x 36.2
     - 1.776 pF at bcs, so 8 x CINT is 14.2 pF and full scale is 182 nA of IS
       there (see Pedestal without self-heating)
   * - MRS1, MRS2
     - 0.3/0.13, in series
     - Reset to vss. Minimum length has the highest threshold in this process,
       and the stack cuts the off leakage almost three times
   * - MSN1, MSN2, MSP
     - 0.3/0.13
     - Stop switch. The series NMOS pair leaks like the reset stack, and the
       PMOS beside it keeps the switch on up to 0.55 V at 1.08 V
   * - MPK
     - 0.3/0.13
     - Parks imir at vss, the level that vint starts from
   * - Buffers
     - 0.3/0.13 and 0.15/0.13
     - Minimum inverters

The park switch is driven by a third inverter on ``int_en``. When ``int_en``
falls, the stop switch opens before ``imir`` is pulled to vss, so CINT is never
shorted. When ``int_en`` rises, both switches overlap for a few nanoseconds
while vint is still at its reset level, which costs nothing.

The switch sizes follow from leakage at fast_hot, where a single
sg13_lv_nmos with its gate at 0 V and 0.5 V across it leaks 76 pA at
L = 0.13 um, 0.44 nA at 0.25 um and 1.18 nA at 1 um (W = 0.3 um). Longer devices
are worse because of the reverse short-channel effect, and the minimum width
gains nothing. Two 0.3/0.13 devices in series leak 27 pA, against 76 pA for one.
Note that a constant leakage during the hold only scales the codes, because
the time to the trip grows with the code. Only the part that varies with vint
shows up as nonlinearity.

Comparator
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     -
   * - vint
     - in
     - Inverting input
   * - ramp_conv
     - in
     - Non-inverting input, the conversion ramp
   * - vbn
     - in
     - Gate of the 1u/2u NMOS unit that carries 100 nA
   * - cmp_en
     - in
     - High: comparator on. Low: no bias current and cmp low
   * - cmp
     - out
     - Rises when ramp_conv passes vint

.. list-table::
   :header-rows: 1
   :widths: 16 18 50

   * - Device
     - Size (W/L, um)
     - Reason
   * - MNB, MPB
     - 1/2, 1/2
     - A copy of the vbn unit sets 100 nA in the local PMOS diode
   * - MNE, MPU
     - 0.5/0.13, 0.3/0.13
     - Off, the bias branch opens and ``pb`` goes to vdd, which turns every PMOS
       source off
   * - MPT
     - 2/2
     - 200 nA tail
   * - MP1, MP2
     - 2/0.5, body at vdd
     - Weak inversion. The body effect lifts the tail far enough above the
       loads' gate voltage that the pair stays saturated with vint at 0 V, and
       1 um2 of gate limits tunnelling into CINT
   * - MN3, MN4
     - 2/1
     - Mirror load with a low gate voltage (0.10 to 0.25 V at 50 nA)
   * - MN5, MP6
     - 2/1, 1/2
     - Second stage. MN5 matches the loads and MP6 the diode, so both carry
       100 nA at balance and the systematic offset is small
   * - MNO, MPO
     - 0.15/0.13, 0.3/0.13
     - Off, the first stage output goes low and ``o2`` high, so cmp is low
   * - MP7, MN7
     - 0.6/0.13, 0.3/0.13
     - Output inverter for about 10 fF of logic

ramp_conv drives MP1 and vint drives MP2, so a ramp above vint raises the first
stage output, pulls ``o2`` low and raises ``cmp``. With the inputs swapped,
every conversion would return code 0.

The comparator draws 0.40 uA at typ (0.34 uA at slow_cold, 0.45 uA at
fast_hot) while it is on. Over a full 256 us conversion this is 59 nW averaged
over the slot at typ. Off, it leaks 0.7 nA at typ and 8.9 nA at fast_hot,
mostly through MN5.

The decision time was checked with vint held 0.1 mV above a ramp count and the
staircase run up to it. The table gives the time from the edge of that count's
step to the rise of cmp.

.. list-table::
   :header-rows: 1

   * - Corner
     - vint = 0.02 V
     - vint = 0.51 V
   * - typ
     - 200 ns
     - 267 ns
   * - slow_cold
     - 355 ns
     - 411 ns
   * - fast_hot
     - 42 ns
     - 82 ns

Across the input range the time moves by less than 70 ns, a quarter of a step,
so offset and delay together shift the codes by a constant count at each
corner.

Testbenches
~~~~~~~~~~~

Both testbenches contain ``rajir_bias`` (200 nA into ``iamp``), ``rajir_mirror``,
``rajir_integrator`` and ``rajir_comparator`` with 10 fF on ``cmp``. IS is drawn
from ``x`` by a current source with 1 Gohm and 20 fF beside it for the
injection drain, and every control comes through 1 kohm with 2 ns edges.

``benches/linearity.sp`` runs nine points, IS from 5 to 95 % of 180 nA in
equal steps. Each point has 40 steps of reset, 160 of integration and 1024 of
conversion, and IS stays on through the conversion so that the park switch
carries it. The ramp is a staircase of 0.5 mV every 0.25 us behind 1 kohm and
1 pF. ``tools/linearity.py`` reads the count at the first rise of cmp in each
conversion (1023 when cmp never rises), fits a least-squares line to the codes
that lie within 10 to 90 % of 1024 counts, and prints the largest deviation
as ``inl_pct`` in % of 1024 counts, with every point's code. It fails with
fewer than three codes in that range or with codes that fall as IS rises.

``benches/swing.sp`` integrates 180 nA of IS from reset to saturation over
200 us, with the comparator off as the load. ``tools/linear_swing.py`` takes
the swing as the distance from the reset level (vint when ``int_en`` rises) to
the saturated level (vint at the end of the record), and refers the slope to
its value at 25 % of that swing. Each slope is read over a window of 1 % of
the swing. The figure ``linear_swing_v`` runs from the reset level to the first
level above 25 % where the slope leaves a 1 % band. A slope outside the band
between 2 % and 25 % of the swing gives 0 V, and a record still rising at its
end fails.

You run the testbenches from the project root, for example::

   signoff sim -j 1 signoff/rajir.toml linearity --corner typ
   signoff sim -j 1 signoff/rajir.toml swing --corner typ --samples 0
   signoff sim -j 1 signoff/rajir.toml swing --corner slow_cold

Without ``-j 1`` the forty swing samples run on every core.

Results
~~~~~~~

The figures come from ``signoff run signoff/rajir.toml`` on the schematics,
with CINT at 36.2 x 36.2 um and the points spread over 180 nA. The swing runs at
slow_cold only, with its forty samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
     - Limit
   * - linearity.inl_pct
     - 0.041
     - 0.030
     - 0.028
     - at most 0.5
   * - swing.linear_swing_v
     -
     - 0.947 (mean minus 3 sigma, 40 samples)
     -
     - at least 0.45 at slow_cold
   * - codes, 5 to 95 %
     - 51 to 863
     - 46 to 786
     - 59 to 942
     -
   * - gain, codes per nA of IS
     - 5.02
     - 4.57
     - 5.46
     -

The nonlinearity is at the level of the code quantisation (0.04 % of full
scale is 0.4 counts). At slow_cold the mean minus 3 sigma of the forty samples
of linear swing is 0.947 V. The swing is set by the mirror's output cascode,
not by the integrator.

CINT hold
~~~~~~~~~

vint was read at the start of each conversion and at the rise of cmp. At
fast_hot the switch leakage discharges CINT by 0.9 mV in 43 us at 0.086 V and
by 8.2 mV in 235 us at 0.478 V, which is 32 to 52 pA. At typ and slow_cold
vint moves up by less than 0.3 mV between the start of the conversion and the
trip. When the stop switch opens and the comparator turns on, vint steps by
-0.06 to +0.15 mV near 0.03 V and by +1.0 to +1.1 mV at the top of the range.
Both effects grow close to in proportion with vint, so they act as a gain
error, up to 1.7 % at fast_hot, and the model's parameters for that corner
must include them.

Failures met
~~~~~~~~~~~~

Test staircase built from the script's own step
   The first linearity test generated its ramp from the script's LSB constant,
   so a script that read 1 mV a count still passed. The test now types the
   bench's 0.5 mV, and a doubled step fails it.
