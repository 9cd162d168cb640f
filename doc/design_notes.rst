Design notes
============

These notes describe how each block was sized and record every failure met
while the cell was designed, with its cause and the fix that was taken. The
sequencer and the cell testbench come first, then the blocks along the signal
path. The layout has its own notes (Layout notes). Unless a table names
another run, its figures come from the whole run ``signoff run
signoff/rajir.toml``, in which every leaf but the pixel switches is simulated
from its extracted layout.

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

A slot runs as follows at 0.25 us a step. In a windowed transfer the count
starts 16 codes below the target, the OTA turns on 16 steps before it, the
count dwells 8 steps on it and ``phi_b`` falls half a step later. The settle
phase (280 steps, 70 us) turns on the pixel, IB and the OTA with CINT in
reset, the integration lasts 160 steps, and the conversion follows. A search
window turns the pixel, IB and the OTA on together and samples its 64 codes at
two steps a code from step 296, so that its centre falls 90 us after IB on, as
the integration's middle does.

A window that has not decided by its last code keeps the count there and judges
``acq`` for up to 64 more steps (``ACQ_TAIL``); a decided window ends two steps
after its last code, as before. A window with no decision moves the next one
56 codes up, and a trip at the first sample moves it 56 codes down
(``SEARCH_STEP``), so consecutive windows share 8 codes. A decision more than
4 codes from the centre moves the next window's centre three quarters of the
way to it, and a decision on the window's last code (from its tail) moves the
centre there. From reset a pixel reaches the top of the ramp in at most 72
windows.

Decision latency of the search
   ``acq`` rises well after the count passes the trip, because the OTA's output
   has to climb from where the sink parks it before the replica carries the
   trip current. The latency testbench (``benches/latency.sp``) finds the static
   trip by a sweep of the hold, as the trip testbench does, and then climbs a
   staircase of one code a step, or two, from 4.5 and from 63.5 codes below it.
   The longer the count rests below the trip, the longer the latency, up to
   about 13 us. Row ``search_latency_tail`` keeps the latency from a window's
   bottom within 60 of the tail's 64 steps. A window settles where the count
   rests D codes below the trip with D plus the latency near 32 codes, its
   centre; row ``search_latency_centred`` keeps the latency from 4.5 codes below
   within 27 codes, so that such a D exists. A full move onto an off-centre
   decision overshoots where the latency rises steeply with D, which is why the
   centre moves three quarters of the way. The figures are in the README's table.

   The search logic testbench (``benches/acquire_tb.sv``, row ``acquire_logic``,
   compiled by Verilator) runs ``rajir_seq`` against a cell model whose latency
   grows with the count's distance below the trip before the window. Its seven
   models are a flat 4 steps, and fits to the latency testbench at slow_cold
   (12 steps flat), typ (15 steps plus 0.40 a code, up to 38), fast_hot (18 plus
   0.50, up to 39), ss_hot_low (21 plus 0.44, up to 54) and ff_hot_wcs (23 plus
   0.29, up to 48), and 19 steps plus 0.65 a code up to 60, which lies beyond
   both latency rows. At both speeds it acquires sixteen pixels from reset and
   after a move of 70 codes, with trips spaced 90 codes apart, in the last 16
   codes below multiples of 64, and 3 codes apart across every boundary, and
   once more in full slots: 1152 cases, each a valid code within 5 codes of
   trip plus latency.

Pixel lost at a window's end
   The first search stepped its windows by their full 64 codes and judged only
   the steps inside a window. A decision that arrived after the last sampled
   step was not the window's, so the next window moved 64 codes up, where its
   first sample sat above the trip and moved it back down. Such a pixel never got
   a code, and only ``search_req`` said so. A trip just below a window's first
   code was lost the same way at any latency. Against the logic testbench above
   the first search leaves 574 of the 1152 cases without a valid code, at both
   speeds and with every latency model. The cell testbench had not shown it,
   because its host starts each search from a hint near the code.

   Three changes mend it. The windows share 8 codes, so a trip on a boundary is
   crossed by both. A window judges ``acq`` through its tail, so a decision that
   lands within 64 steps of its end is its own. An off-centre decision moves the
   centre three quarters of the way: with a full move, the ss_hot_low model and
   the 0.65 model alternated between a window whose start sat above the trip and
   a window far below it, and 40 cases stayed without a code. A half-way move
   acquired every case too, but the cell testbench needed 6, 7, 2 and 7 search
   frames at its four cases (3, 4, 2 and 3 with the full move, 5, 5, 2 and 4
   with the three-quarter move), and CI took 167 CPU-minutes. The first tail also
   let the samples still in the synchroniser reach the next pixel's slot when a
   search ended early in window mode, which stepped that pixel down; the slot
   boundary now clears them.

   The whole cell at the case first reported (slow corner, 1.08 V, -2.5 C,
   section 0, one step a code, 200 kohm pixels) did not lose a pixel with the
   first search in three runs of four pixels, with first windows ending at 793
   to 802, 797 to 803 and 804 to 810 (``signoff sim signoff/rajir.toml acquire
   --corner slow_cold --at temp=-2.5`` on copies of the testbench). Every pixel
   had a valid code by the fifth search frame. In the third run two windows saw
   no decision and the next window, 64 codes up, found the trip after its first
   sample, so the trip at that window's start lay above its first code. These
   runs had pixel 0 hot at the start (below). The row ``acquire_cell`` keeps the
   testbench with first windows ending at 804 to 813. With the present search
   and the thermal start mended, two of the four windows decide in their tail and
   every pixel has a valid code after three search frames (``signoff sim
   signoff/rajir.toml acquire --corner slow_cold --at temp=-2.5``).

Search latency taken back at the transfer
   The search decides later than the bias at which IS is zero. At the trip the
   replica carries only the trip current, so the loop in the search is slow
   (34 to 135 kHz of unity gain at 130 kohm, against 277 to 465 kHz in a slot), and
   the count moves on at 0.195 mV/us while acq rises. With the cell testbench's
   IB read corrected (below), the first cut showed +1.1 to +1.8 mV at every
   corner, which is this latency. The sequencer therefore transfers code +
   pedestal - ``ACQ_LATENCY``. The value is chosen to centre the error over
   the four cases of the cell testbench: with 16 codes the errors were -0.26 to
   +0.97 mV, and 20 codes centred them at -0.58 to +0.58 mV. With the injection
   device at 16u/1u and the 70 us settle, 20 codes gave -0.35 to +1.41 mV
   (``signoff run signoff/rajir.toml``): the longer heating before the decision
   and the integration's middle, and the slower search loop, moved every case
   up by 0.3 to 0.8 mV. The present 25 codes take 0.49 mV back and gave -0.82 to
   +0.92 mV (``signoff sim signoff/rajir.toml cell -j 4 --samples 0``), and
   -0.79 to +0.83 mV with the search's three-quarter re-centre (``signoff sim
   signoff/rajir.toml cell --corner C --samples 0``). The
   latency grows as the trip current falls, so a change of ``vbn``, of the trip
   stacks, of the injection device or of the settle calls for the same
   measurement again.

IB read in a slot of its own
   The IB marker first covered the search's steps before the window, where IB
   was still settling, and the three steps after it, where the injection device
   conducts (746.6 against 722.3 nA at slow_cold). The testbench host now runs a
   fourth slot for each pixel with the scene 3 K cold: the bolometer's current
   falls below IB, ``in`` rises above the hold, the OTA cuts the injection device
   off, and the bolometer carries IB less the other pixels' switch leakage, as it
   does under the 0 K slot. The marker covers exactly the steps of that slot's
   integration, so IB is read at the same time after turn-on as the 0 K
   current. ``tools/cell_figures.py`` fails when the mean current of the
   marker's first half and second half differ by more than 1 nA, which three
   steps of the old error would do; their test has such a case. A check on the
   highest and lowest current was tried first and tripped on spikes a few ns
   long at control edges, so it reads the two halves' means instead.

Settle of 70 us
   With ``sel`` low and IB off through the transfer, ``in`` floats towards vdd,
   the OTA's output falls to vss when ``sel`` rises, and the mirror's input
   ``x`` (the gates of nine 2u/4u units, 0.21 pF) starts each slot cut off. At
   a few nA ``x`` falls no faster than IS over that capacitance, and then
   settles with the loop and the mirror's pole. With the first 10 us settle
   this lost 11 LSB at 9.3 nA. A scratch deck with the settle at 30 us brought
   the error to 0.2 LSB at 5 nA at slow_cold, and smaller mirror units (2u/4u)
   to 0.02 LSB. A current sink that kept ``x`` alive through the transfer was
   tried and did not help, because the loop's recovery after IB's turn-on is the
   slower part; pulling ``in`` low through the transfer did not change it either
   (a scratch run read -1.04 LSB before and after).

   At 30 us the row ``mirror_start`` still missed at fast_hot once the injection
   device became 16u/1u (-1.70 LSB at 5 nA, ``signoff sim signoff/rajir.toml
   start --corner fast_hot``, extracted), and at the hot crossings (-4.71 LSB at
   ss_hot_low, where ``x`` was still 82 mV above its level when the integration
   began). The same deck with a 50 us settle read -0.69 LSB at fast_hot, and with
   70 us -0.17 LSB at fast_hot, -0.02 at ff_hot_low and -0.007 at ss_hot_low
   (scratch copies of ``benches/start.sp``). The settle is now 280 steps (70 us),
   and the search window's centre moved with it to step 360, 90 us after IB on,
   so that the heating at the search's decision still equals the heating at the
   integration's middle. The longer settle keeps IB and the OTA on for 40 us more
   in each slot, well inside the 2.08 ms slot.

Dwell on the transfer's target
   In a windowed transfer the count jumps from 0.20 V to 16 codes below the
   target, and the hold starts from the previous pixel's level, up to 0.1 V away.
   With MS 0.3/0.13 and its threshold 59 mV high (3 sigma) at slow_cold, the hold
   was 8.3 mV short when ``phi_b`` fell half a step after the target. The count
   now dwells 8 steps (2 us) on the target, and MS is 0.6/0.13 (its 3 sigma is
   42 mV), which leaves 0.09 mV at 3 sigma in the same scratch deck. A full-ramp
   transfer has no jump, since the hold tracks from 0.20 V, and no dwell.

Start of the cell testbench
   The first cut's cell testbench started from ngspice's transient fallback,
   because at time 0 every control is low: the hold switch is open, no pixel is
   selected and CINT is not reset, so hold, ``in`` and ``vint`` float. The
   testbench now closes the hold switch, selects pixel 0 and resets CINT for
   the first microsecond, while the host is still in reset, and the operating
   point converges by gmin stepping. The analog cell has no latch and no
   positive feedback (the comparator is a two-stage amplifier, the trip
   reader an inverter pair), so nothing it holds at time 0 outlives the first
   slot. The operating points of the hold, trip and start testbenches at
   slow_cold still fall back to a transient one, which finishes and is
   followed by the testbenches' own trims; the cause is the OTA's tail, which
   floats while ``ota_en`` is low.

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
   integration's middle falls as long after IB turns on as the search's decision
   does (now 90 us), so the mean IS is right, but the bolometer warms for 20 us on
   either side of it. At the cold edge of section 3 (32.5 C, RB +10 %, 0.49 V)
   that is 4.6 mV of IS x RB, so a -0.5 K slot with -2 mV of error drove IS below
   zero at the start of the integration. The injection NMOS cannot sink that
   current, and the code came out high with no flag. Each pedestal now adds 20 us
   of self-heating at the cold edge of its section with the pixel at RB +10 %:
   111, 110, 112 and 116 codes. Full scale had to grow with it, from 150 to
   180 nA of IS at the bcs corner, so CINT is now 36.2 x 36.2 um (1.776 pF at
   bcs, N x CINT = 14.2 pF). The row ``function_section_edge`` runs the cell at
   32.5 C in section 3.

Pixel 0 hot at the start of a testbench
   For the first microsecond the cell and search testbenches select pixel 0 with
   the OTA off, and the operating point passes about 2.5 uA through it (``in`` at
   0.18 V at slow_cold and -2.5 C). The operating point solves the pixel's
   thermal node at the steady state of that current, 91 K above ambient, which
   then cools with its 10 ms time constant: 4 K after the first 31 ms pause. In
   the search testbench pixel 0's first two windows saw the trip far below the
   count and stepped down, so it had a valid code only in the sixth search frame
   (``signoff run signoff/rajir.toml``). Both testbenches now start every
   thermal node at ambient with ``.ic``. The cell testbench's figures at its
   four cases came out the same to the last digit with the change (``signoff
   sim signoff/rajir.toml cell --corner C --samples 0``), since pixel 0 had
   cooled by the search frame that gave it a valid code.

A staircase that a DC sweep switched on
   The latency testbench's first staircase was a B-source of ``time`` added to the
   swept hold. A DC sweep sets ``time`` to the swept value, so at the sweep's end
   the hold stood at 183 V and the sweep stopped with ``timestep too small``. The
   staircase is now multiplied by a source that the control section sets only
   before the transients.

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

Conditions in a behavioural source
   ``{ibsec == 2 ? 1 : 0}`` inside a B-source evaluated to 0 for ibsec = 2, so the
   start testbench ran with IB off at two corners and its trim went astray. The
   testbenches compare with ``abs(ibsec - 2) < 0.5`` there.

The first operating point of a run
   In mismatch samples of the trip testbench the first operating point, reached
   by gmin stepping, left IB 0.8 % (6 nA) off the value every later one found,
   and two samples read -2.6 and -3.6 mV. The testbench solves twice before it
   reads its reference. The sweep's point where the reader flips can also
   converge to a stray solution, so the figure is read past it and
   extrapolated back.

Cell results
~~~~~~~~~~~~

The cell testbench runs the whole cell with ``rajir_seq`` in d_cosim, two thermal
pixels at RB -10 % (p0) and +10 % (p1), their search windows, and for each a 0 K,
a 1 K, a -0.5 K and a 3 K cold slot, with the clock stopped for 31 ms between a
pixel's slots. You run it with ``make sim BENCH=cell CORNER=typ``.

==========================  ===================  ===================  ===================  ===================
figure                      typ                  slow_cold            fast_hot             fast_hot at 32.5 C
==========================  ===================  ===================  ===================  ===================
bias error p0 / p1 (mV)     -0.07 / +0.28        -0.79 / -0.72        -0.29 / +0.29        +0.39 / +0.83
codes p0: 0 K, 1 K, -0.5 K  311, 489, 224        87, 181, 41          527, 761, 413        416, 684, 287
codes p1: 0 K, 1 K, -0.5 K  264, 442, 177        72, 166, 25          455, 689, 341        355, 622, 229
IS at 0 K, p0 / p1 (nA)     61.8 / 52.4          18.7 / 15.4          96.5 / 83.5          75.4 / 64.4
search frames to acquire    5                    5                    2                    4
power (uW)                  3.14                 2.72                 3.65                 3.60
==========================  ===================  ===================  ===================  ===================

These figures come from ``signoff sim signoff/rajir.toml cell --corner C
--samples 0`` with ``ACQ_LATENCY`` at 25 and the search's three-quarter
re-centre, every leaf but the pixel switches extracted. The
schematic's bias errors are in the README's results table.

Front end: OTA, injection, replica trip and bias hold
-----------------------------------------------------

The bolometer node ``in`` is held at the sampled bias by a five-transistor OTA
(``rajir_ota``) and the injection NMOS MI in ``rajir_bdi``, which works as a source
follower into ``in``. The OTA is a leaf of its own, so that the loop can be broken
at the port ``out`` between the two leaves on extracted layouts. It has a PMOS
pair with its n-well on the tail, an NMOS mirror load and a PMOS tail. M2 takes
``hold`` on the diode side and M1 takes ``in`` on the output side, so a hold level
above ``in`` raises the gate of MI. The tail current (100 nA) is a 1:1 copy of a
unit on ``vbn`` through the PMOS diode MPB. When ``ota_en`` is low, MNBS opens the
unit, MPBU pulls the tail gate to vdd and MNO pulls ``out`` to vss, so MI is off;
the tail then floats.

During a slot (``acq_en`` low) MI carries IS from ``x`` into ``in`` through MIS, a
PMOS switch that is on. The compensation capacitor CC (0.15 pF) on ``out`` sets
the loop's unity-gain frequency between 270 and 810 kHz over the slot cases.
CC's top plate is on vss and its bottom plate on ``out``: its TopMetal1 sits
beside the hold's CB plates, and with ``out`` on top the extracted core put
2.4 fF between ``hold`` and ``out``, which swings 0.56 V when each slot's loop takes
over, so the hold moved 0.6 mV at slow_cold. On vss the plate shields ``hold``.

====================  ===========  ==========================================================
rajir_ota device      size         reason
====================  ===========  ==========================================================
M1, M2                1u/1u        the pair whose tunnelling into ``hold`` keeps the held-bias error within 1 mV (Noise); 1 um of length keeps M1 saturated at fast_hot
M3, M4                0.2u/8u      strong inversion, the highest output resistance an NMOS gives here
MPB, MPT              2u/1u        1:1 tail copy of the unit on ``vbn``
CC                    10u x 10u    0.15 pF, top plate on vss
====================  ===========  ==========================================================

The OTA's gain at the loop's operating point (``out`` at the injection device's
gate level with 150 nA, ``in`` at 0.40 V) is 38.1 dB at typ, 38.5 dB at slow_cold
and 37.2 dB at fast_hot (row ``gain`` of ``signoff run signoff/rajir_ota.toml``,
extracted), and 34.6 to 39.3 dB at the crossings. With the injection device at
4u/1u it was 30.4, 32.3 and 27.3 dB, and lower at the sf crossings, because
MI's higher gate left M1 little room (Crossings). The 1u/0.5u pair of the first
attempt below gave 23.3 dB at fast_hot once the bias units carried their 100 nA.

====================  ==============  ====================================================
rajir_bdi device      size            reason
====================  ==============  ====================================================
MI                    16u/1u          0.14 V of Vgs at 150 nA at typ and 0.21 V at sf_cold_low, so M1 stays saturated at every crossing (Crossings)
MIS                   2u/0.13u        1 mV drop at 150 nA
MR                    4u/1u           replica at a quarter of MI, so it trips at the current density MI has in a slot
MPA, MPC              2u/2u           1:1 copy of the replica current onto ``trip``
MNT1/2, MNS1/2        0.5u/20u x 2    trip current and sink, each two devices in series
MPR, MNR              0.6u, 0.15u/1u  reader inverter with a high threshold, for a shorter swing on ``trip``
====================  ==============  ====================================================

Headroom at slow_cold is tightest in the loop case with RB = 610 kohm at full
scale, where ``in`` is 0.539 V. With the first cut's 4u/1u injection device the
tail sat there at 0.991 V (0.089 V across MPT), ``out`` at 0.859 V (0.13 V
across M1, 0.32 V of Vgs on MI) and ``x`` at 0.691 V, so ``x`` - ``in`` was
0.15 V with the real mirror. The 16u/1u device lowers ``out`` for the same
current: in the OTA gain testbench (150 nA, ``in`` at 0.40 V) ``out`` sits at
0.540 V at typ and 0.608 V at sf_cold_low. The operating point of the 610 kohm
case was not read again with it.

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
and in the slot. This matters because the OTA gain is only 27 to 32 dB, so the
OTA's input offset moves by 1/22 to 1/40 of any change of its output voltage.

The trip's static error is the mismatch of the two stacks and of MPA against
MPC. Its leaf row ``trip_offset`` (``signoff/rajir_bdi.toml``, extracted) reads the
net current into ``in`` at the moment acq rises: 0.66 nA at typ, 0.57 nA at
slow_cold and 0.82 nA at fast_hot, of which about 0.25 nA is static and the rest
the reader's lag at the search's ramp rate. Over 12 fixed-seed samples at
slow_cold (row ``trip_mismatch``, testbench ``trip``, which sweeps the hold
through the trip with the front end extracted) the trip point lay between
-0.59 and +0.49 mV of bias (mean -0.02 mV). An earlier run of 20 samples on the
schematic gave a sigma of 0.40 mV.

When ``acq_en`` is low, MPS and the stack switches are off, MNTP holds ``trip``
low and ``acq`` is low.

Search direction and speed
^^^^^^^^^^^^^^^^^^^^^^^^^^

This record is from the first cut. A scratch transient stepped the bias ramp through the trip with the hold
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

The sequencer now takes the latency back at the transfer (Search latency taken
back at the transfer).

Bias hold (rajir_hold)
~~~~~~~~~~~~~~~~~~~~~~

CB is charged from ``ramp_bias`` through the NMOS switch MS and holds the level on
its top plates. It is four cap_cmim plates in parallel that fill the core's free
top-layer area: three over the front end's quarter of the core and one over the
IB source's lower half, 1417 um2 in all, 2.14 pF nominal and 1.92 pF at bcs. The
half-size dummy MD has its source and drain on ``hold``. The phase driver makes
``ph`` for MS from ``phi_b`` through two inverters, and ``dgu`` one inverter later,
so MD turns on only after MS has opened.

MD's high level comes from a reduced local rail: three stacked NMOS followers
(MDU1 to MDU3) pull ``dg`` up, and the off-state leakage of the wide pull-down
MDL holds it below vdd. A fourth follower lowered ``dg`` by only 10 mV; a wider
MDL lowers it at every corner:

==================  ===========  ===========  ================================
corner              MDL 1u       MDL 10u      MD's gate current at hold 0.35 V
==================  ===========  ===========  ================================
tt, 1.2 V, 27 C     0.935 V      0.843 V      0.018 pA
ss, 1.08 V, -20 C   0.819 V      0.750 V      0.001 pA
ff, 1.32 V, 50 C    1.054 V      0.957 V      0.33 pA (0.75 pA with MDL 1u)
ff, 1.08 V, 50 C    0.842 V      0.746 V      0.05 pA
==================  ===========  ===========  ================================

(An .op of the phase driver with MD 0.3u/0.13u, from a scratch deck.)

==============  ============  ===========================================================
device          size          reason
==============  ============  ===========================================================
MS              0.6u/0.13u    minimum length leaks least (reverse short-channel behaviour); the width keeps 3 sigma of threshold (42 mV) conducting at slow_cold with the dwell
MD              0.3u/0.13u    half of MS
MDU1 to MDU3    0.15u/0.13u   three followers in series set the dummy's reduced level
MDL             10u/0.13u     leaks enough to hold ``dg`` about 0.36 V below vdd at fast_hot
CB1 to CB4      1417 um2      2.14 pF nominal, 1.92 pF at bcs; 1 pA for 2.08 ms is 1.08 mV at bcs
==============  ============  ===========================================================

MS has its drain on ``hold``, so the device is not swapped while it holds and its
terminal currents read the right way round. The hold leaf's own row
``injection`` (``signoff/rajir_hold.toml``) reads the step of ``hold`` when
``phi_b`` falls, with nothing else on the node: 0.053, 0.055 and 0.061 mV at typ,
slow_cold and fast_hot, extracted (0.092, 0.084 and 0.110 mV on the schematic,
whose devices carry the model's pre-layout overlap).

Held-bias error
~~~~~~~~~~~~~~~

The hold testbench (``benches/hold.sp``) instantiates ``rajir_core`` with one
pixel switch and a bolometer resistor, and replays what the row names. With the
pixel selected it runs the search window around the pixel's code (two steps a
code, the OTA, IB and the trip digitiser on) and takes the hold at the step where
the count leaves that code as acquired. It then runs a previous pixel's windowed
transfer to the other end of the section's range, and this pixel's transfer to
code + pedestal with its dwell, opens the hold, turns the pixel, IB and the OTA
on as a slot does, and reads the hold 2.08 ms after opening. Before the run it
trims the bolometer until IS is the pedestal over RB, IB being what the
bolometer carries with the OTA off. The figure is acquired + pedestal - held,
the larger of the section's lowest and highest level. It reads node voltages
and port currents only, so it runs on the extracted core in
``signoff/rajir_core.toml`` too.

The table gives the figures of the three views, all with the injection device
at 16u/1u and the search centred 90 us after IB on: the schematic (``signoff
sim signoff/rajir.toml hold ... --schematic``, the README's schematic run), the
leaves extracted one by one (the whole run) and the extracted core (``signoff
run signoff/rajir_core.toml``). The low level is the section's RB -10 % end, the
high level its RB +10 % end; the opening is acquired + pedestal less the hold
1 us after it opened.

===========  ==========  ==================  ==================  ==================
corner       view        error low / high    opening low / high  hold.error_mv
===========  ==========  ==================  ==================  ==================
typ          schematic   -0.108 / -0.064 mV  +0.098 / +0.092 mV  -0.108 mV
typ          extracted   -0.086 / -0.048 mV  +0.070 / +0.072 mV  -0.086 mV
typ          core        -0.083 / -0.031 mV  +0.086 / +0.101 mV  -0.083 mV
slow_cold    schematic   +0.022 / -0.003 mV  +0.111 / +0.079 mV  +0.022 mV
slow_cold    extracted   -0.003 / -0.003 mV  +0.103 / +0.080 mV  -0.003 mV
slow_cold    core        -0.174 / -0.003 mV  +0.126 / +0.138 mV  -0.174 mV
fast_hot     schematic   -0.626 / -0.217 mV  +0.109 / +0.107 mV  -0.626 mV
fast_hot     extracted   -0.476 / -0.127 mV  +0.071 / +0.076 mV  -0.476 mV
fast_hot     core        -0.451 / -0.088 mV  +0.095 / +0.114 mV  -0.451 mV
===========  ==========  ==================  ==================  ==================

Hold-node currents at fast_hot (R1)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make hold-leakage CORNER=fast_hot`` runs an .op of ``rajir_hold`` with the
front end attached and in regulation on the schematic, ``phi_b`` low,
``ramp_bias`` at 0.20 V and ``hold`` set by a source at the ends of section 3's
range. Currents are into ``hold``; a positive current raises it.

===================================  ===============  ===============
device and path                      hold 0.3017 V    hold 0.3687 V
===================================  ===============  ===============
MD gate tunnelling (``dg`` reduced)    +0.505 pA        +0.279 pA
M2 gate (OTA input, 1u/1u)           +0.469 pA        +0.371 pA
MS channel and junction              -0.282 pA        -0.353 pA
MD bulk junction                     -0.002 pA        -0.002 pA
sum of the above                     +0.691 pA        +0.294 pA
source current (every path)          +0.796 pA        +0.398 pA
===================================  ===============  ===============

The dummy's and the OTA gate's currents raise the hold and the switch's channel
current lowers it, so the droop at the section's low end is the sum, about
0.8 pA, which is 0.9 mV over 2.08 ms on 1.92 pF; the hold testbench measures
-0.48 mV at fast_hot.

Input pair size and the noise bound (R10, F4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The OTA's input pair sets the noise: its flicker, referred to IS through RB, is
most of the readout's noise at every corner. Its gate area also tunnels into the
hold, which the held-bias error limits. The first cut swept the pair at fast_hot
on the leaf's own netlist, with everything else as drawn (gate current of M2 at
the top and the bottom of section 3's range, noise of rajir_bdi alone at
RB = 130 kohm over the 40 us window):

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

Three attempts were recorded then (the pair from 0.04 to 500 um2, the tail
current raised to 1.3 uA, and three forms of the IB source). The fourth attempt
takes the best trade the drawn core allows. CB takes every free area of the top
layers, four plates of 1417 um2 (1.92 pF at bcs), and the pair is the largest
that keeps the held-bias error within 1 mV at every corner: 1u/1u, 1 um2 of
gate on ``hold``. At fast_hot it tunnels 0.37 to 0.47 pA into ``hold``, the dummy
0.28 to 0.50 pA and the switch takes 0.28 to 0.35 pA out, and the hold testbench
reads -0.48 mV on the extracted leaves and -0.45 mV on the extracted core. The
OTA's share of the noise fell from 1325 to 519 pA at typ and from 2056 to 802 pA
at fast_hot (table under Noise). The noise row stays unmet by a factor of 2 to
10.

The bound, with the figures above: sg13_lv_pmos tunnels about 0.5 to 0.8 pA per
um2 of gate at ff and 50 C. The OTA's flicker reaches its 45 pA line at
130 kohm only with about 130 um2 of hold-side gate, which tunnels 65 to 104 pA.
Holding that to 1 mV over 2.08 ms needs CB = I t / dV = 135 to 216 pF, and to
2 mV still 68 to 108 pF, against the 6.9 pF that MIM over the whole 68 x 68 um
core could give (1.5 fF/um2) and the 1.92 pF left for CB beside CINT and the
bias and reference capacitors. The other way round, 1.92 pF and 1 mV allow
0.92 pA on the node, of which the dummy and the switch use about half, so the
pair can have about 1 um2, which is the present size. The kT/C of CB, which
is outside the .noise estimate, is 44 uV at typ (2.14 pF, 27 C), 38 uV at slow_cold
(2.35 pF, -20 C) and 48 uV at
fast_hot (1.92 pF, 50 C).


Loop phase margin
~~~~~~~~~~~~~~~~~

The loop testbench (``benches/loop.sp``) breaks the loop at ``out`` with two copies
of the front end at the same operating point. In one, ``out`` is driven from a
source through a resistor that is open while the loop settles and 1 mohm for the
AC run, which gives the follower with its real load. In the other, the OTA's
``in`` is driven and its ``out`` loaded by an injection leaf, which gives the OTA
with its own load. The loop gain is the negative product. Each case uses the
real IB source at its section, the pixel switches, the mirror and a bolometer
resistor, with the hold trimmed until IS is the pedestal current or 180 nA
(the slot), or until the bolometer carries IB with the trip digitiser on (the
search, where the replica closes the loop). ``tools/loop_margin.py`` finds the
first fall through unity, fails when there is none, and prints the lowest
margin of each configuration and of both.

The table is from the whole run ``signoff run signoff/rajir.toml`` with the
leaves extracted; on the schematic (the README's schematic run) the slot / search
margins are 77.12 / 93.24, 76.93 / 92.13 and 76.16 / 80.86 degrees at typ,
slow_cold and fast_hot. The search's loop gain is low at 130 kohm (9 to 19 dB),
which is why its decision lags.

=====================  ============  ============  ============
extracted              typ           slow_cold     fast_hot
=====================  ============  ============  ============
pm_slot_deg            77.36         77.29         76.37
pm_search_deg          92.68         91.05         80.94
worst slot case        610k fs       610k fs       610k fs
unity gain, slot       270-748 kHz   302-764 kHz   277-807 kHz
unity gain, search     34-156 kHz    42-177 kHz    135-469 kHz
DC gain, slot          27-33 dB      28-32 dB      26-33 dB
DC gain, search        9-22 dB       11-23 dB      19-29 dB
=====================  ============  ============  ============

With the injection device at 4u/1u the slot's margins were 83.5, 83.9 and
80.6 degrees, its unity gain 326 to 958 kHz and its DC gain 14 to 26 dB: the
wider device raised the DC gain and cost 4 to 7 degrees of margin.

IB source, output mirror and bias
---------------------------------

IB source (rajir_ibsrc)
~~~~~~~~~~~~~~~~~~~~~~~

The IB source is a degenerated, cascoded PMOS copy of the 2 uA that the bench
sinks from ``ibref``. The reference leg carries ``ibref`` from vdd through RREF
(125 kohm of rppd, 0.25 V), a replica of the section switch, the diode MPREF and
the cascode MCREF. RC (rhigh, 65 kohm) between the gate line ``vg`` and
``ibref`` puts MPREF's drain 0.13 V below its source, and ``ibref`` itself biases
the cascode gates. The reference is always on and draws 2.4 uW at typ.

A single leg device MPLEG and cascode MCLEG serve all four sections. The section
selects a tap of one rppd string (RS3 to RS0), so IB is set by the ratio of RREF
to the tapped resistance, which tracks over process and temperature. The taps
were trimmed at typ for the difference between MPLEG's Vsg at each IB and
MPREF's at 2 uA. When every ``ibsec`` is low, MCLEG's gate is pulled to ``sref``
and MKEEP holds the leg's source at ``sref``, so the leg turns on without moving
its source; IB is then off with the output at high impedance.

The first cut used 0.5 uA of reference and 0.3 V of degeneration, which took
1.04 Mohm of rppd and drew to 29.4 x 86.8 um, 2.5 times the leaf's share of the
core. rhigh would have been five times denser, but with 25 % of spread,
-2300 ppm/K and about 11 times rppd's flicker coefficient. The redesign takes
Iref = 2 uA, which lowers RREF fourfold and the reference's noise share
(IB / Iref), and Vr = 0.25 V, where the remaining rppd and the gate area that
flicker needs fit 29.25 x 48.0 um. At 0.2 V the thermal and flicker shares grew
faster than the freed gate area. The reference costs 1.8 uW more than before.

========  =========================================================
device    size and reason
========  =========================================================
RREF      125 kohm rppd (l 39.895u, b 5), 0.25 V at 2 uA
RS3..RS0  92.7, 48.6, 83.5, 152.8 kohm: taps of 92.7, 141.3, 224.8 and 377.6 kohm
MPREF     36.4u/2.2u (ng 4), 80 um2
MPLEG     36.4u/2.95u (ng 4), 107 um2, W/L 0.75 times MPREF's to centre the four current densities
MCREF     18.2u/0.5u (ng 2)
MCLEG     18.2u/0.5u (ng 2)
RC        65 kohm rhigh (l 6.84u, b 2), 0.13 V of drain headroom for MPREF and MPLEG
========  =========================================================

The leaf's rows (``signoff/rajir_ibsrc.toml``, extracted): IB against its target
at the corner's section is within 0.002 % at typ, -1.99 % at slow_cold
(section 0) and -0.95 % at fast_hot (section 3), against 3 %. IB moves 0.0017 %
between ``in`` at 0.25 and 0.50 V at slow_cold (1.08 V), and is within 0.0002 %
of its final value 2 us after ``ibsec`` rises. All four sections at slow_cold
read -1.99, -0.89, +0.22 and +1.35 %, and at fast_hot +1.75, +0.85, -0.04 and
-0.95 %. IB's offset does not matter to the bias, since the search and the slot
share it. ``ibref`` sits at 0.40 V at typ, 0.13 V at slow_cold and 0.66 V at
fast_hot, so the array's sink for it must work down to 0.13 V.

Output mirror (rajir_mirror)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror is a PMOS low-voltage cascode with eight input units and one output
unit of 2u/4u, each its own instance so that each draws its own mismatch. The
units stay in weak inversion, which keeps ``x`` near 0.68 V with 200 nA at
slow_cold, and W/L = 0.5 keeps them saturated down to 15 nA at fast_hot. The
first cut's 4u/8u units put 0.72 pF on ``x`` at typ (3.7 us at 5 nA); the 2u/4u
units put 0.21 pF (1.1 us), which is what lets the mirror start within the
settle (``mirror_start``). Their flicker is larger, and their ratio's spread
grows from about 1 % to 2 % sigma, a gain error of the cell that its gain
coefficient corrects. The leaf's row ``ratio_error`` (``signoff/rajir_mirror.toml``)
reads the magnitude of 8 I(imir) / IS - 1 at 15 and 180 nA: 0.062 % at typ, 0.058 % at slow_cold
and 0.440 % at fast_hot (extracted), against 1 %.

Bias (rajir_bias)
~~~~~~~~~~~~~~~~~

``iamp`` (200 nA) flows into the reference MN0, two units of 1.28u/1.4u, and
``vbn`` is copied by 1u/2u units (OTA tail, comparator, trip stacks through their
own sizes). MN0's drain sits at ``vbn`` (0.16 to 0.30 V) while its copies work at
0.6 to 0.9 V, and this kit's NMOS output conductance made 1u/2u copies of a 1u/2u
reference carry 129 to 143 nA. MN0 is sized for its copies instead: a wider unit
alone spread the copies by 11 % between the ss and ff corners through the
narrow-width effect, and the shorter length cancels that. A 1u/2u copy at
0.6 V now carries 99.6 nA at typ, 98.8 nA at slow_cold and 102.0 nA at fast_hot
(row ``unit_current``, extracted), and over nine process, supply and temperature
combinations 95.6 to 102.1 nA. MPA in the ``vbpc`` branch is 1u/10u, so ``vbpc``
lands at 0.715, 0.540 and 0.888 V at typ, slow_cold and fast_hot, within the
0.54 to 0.89 V the mirror's cascode needs.

Noise
~~~~~

You run the noise testbench with ``signoff sim signoff/rajir.toml noise --corner
typ`` (or ``slow_cold``, ``fast_hot``). It sets the hold so that IS is the pedestal
over RB, as the search and the pedestal leave it, and runs .noise with every
device's own spectrum. ``tools/noise_window.py`` refers each spectrum to IS
through the transfer at 1 Hz, weights it by the sinc^2 of the 40 us window from
1 Hz to 100 MHz, and adds the devices of each block. It fails when the device
powers do not add up to the total, when a group has no device, or when no
poly resistor of the IB source or of the bias makes noise.

The figures are from the whole run (extracted leaves; the schematic gives the same
within 1 pA). The OTA's share fell from 1325 pA at typ in the first cut (0.3u/0.5u
pair) to 519 pA with the 1u/1u pair; the IB source's share is 75 pA at typ and
113 pA at fast_hot after its redesign (78 and 121 pA before), and the mirror's
80 and 126 pA with the smaller units (68 and 100 pA before).

==================  =========  =========  =========  ======
figure              slow_cold  typ        fast_hot   line
==================  =========  =========  =========  ======
noise_pa            165.9      530.0      819.6      80
noise_ib_pa         32.2       74.6       112.9      50
noise_ota_pa        157.8      518.6      801.9      45
noise_injection_pa  0.7        1.8        3.9        
noise_mirror_pa     40.0       79.9       125.7      32
noise_bias_pa       0.2        1.4        3.6        15
noise_switch_pa     1.7        3.8        14.2       
noise_other_pa      0.4        1.3        1.9        
is_na               17.9       54.8       87.0       
==================  =========  =========  =========  ======

Integrator and comparator
-------------------------

The mirror output ``imir`` charges CINT for the 160 steps of integration. CINT
then holds while the comparator compares ``vint`` with the conversion ramp, and
the count of the step in which ``cmp`` rises is the code. Every control input
passes through an inverter pair, or a chain of three, inside its leaf.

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

Its leaf row ``reset`` (``signoff/rajir_integrator.toml``) reads ``vint`` 10 us after
``int_rst`` rises from 0.55 V: under 0.2 uV at every corner, against 1 mV.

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
     - Gate of the bias units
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
     - 4/2
     - 400 nA tail
   * - MP1, MP2
     - 4/1, body at vdd, drawn as 2 um fingers
     - Weak inversion. The body effect lifts the tail far enough above the loads'
       gate voltage that the pair stays saturated with vint at 0 V. The pair
       carries most of the offset's variance, hence its 4 um2
   * - MN3, MN4
     - 4/2
     - Mirror load
   * - MN5, MP6
     - 4/2, 2/2
     - Second stage. MN5 matches the loads and MP6 the diode, so both carry about
       200 nA at balance and the systematic offset is small
   * - MNO, MPO
     - 0.15/0.13, 0.3/0.13
     - Off, the first stage output goes low and ``o2`` high, so cmp is low
   * - MP7, MN7
     - 0.6/0.13, 0.3/0.13
     - Output inverter for about 10 fF of logic

ramp_conv drives MP1 and vint drives MP2, so a ramp above vint raises the first
stage output, pulls ``o2`` low and raises ``cmp``. With the inputs swapped, every
conversion would return code 0.

The first cut's pair (2u/0.5u) and load (2u/1u) gave 4.0 mV of offset sigma at
typ, up to 17 codes in 20 samples. 8u/4u loads put 0.2 pF on the first stage's
output and slowed the decision by 1.3 us, so the loads are 4u/2u with the
currents doubled, and the pair 4u/1u: a 2u/1u pair still reached 17 codes in one
extracted sample. The comparator draws 0.48 uA at typ while it is on (0.44 uA at
slow_cold, 0.53 uA at fast_hot) and leaks 1.5 nA at typ and 14.3 nA at fast_hot
while off. Its gate current from ``vint`` is 0.5 to 5.7 pA, against the
integrator's switch leakage of 32 to 52 pA at fast_hot.

The decision time was checked with the staircase stopping at the first count
0.4 mV above ``vint`` (scratch deck, each comparator with its own rajir_bias and
10 fF of load). The table gives the time from that count's edge to the rise of
cmp, extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - vint = 0.02 V
     - vint = 0.51 V
   * - typ
     - 357 ns
     - 400 ns
   * - slow_cold
     - 473 ns
     - 542 ns
   * - fast_hot
     - 181 ns
     - 234 ns

Across the input range the time moves by less than 70 ns, a quarter of a step, so
offset and delay together shift the codes by a constant count at each corner.
The leaf's row ``trip_level`` (``signoff/rajir_comparator.toml``) reads the ramp
less ``vint`` at the decision on the 0.5 mV staircase: 0.50, 0.50 and 0.002 mV at
typ, slow_cold and fast_hot, extracted, against 5 mV.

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

.. list-table::
   :header-rows: 1

   * - Figure
     - view
     - typ
     - slow_cold
     - fast_hot
     - Limit
   * - linearity.inl_pct
     - schematic
     - 0.000
     - 0.057
     - 0.073
     - at most 0.5
   * - linearity.inl_pct
     - extracted
     - 0.048
     - 0.038
     - 0.042
     - at most 0.5
   * - swing.linear_swing_v
     - schematic
     -
     - 0.946 (mean minus 3 sigma, 40 samples)
     -
     - at least 0.45 at slow_cold
   * - swing.linear_swing_v
     - extracted
     -
     - 0.946 (mean minus 3 sigma, 40 samples)
     -
     - at least 0.45 at slow_cold
   * - codes, 5 to 95 %
     - extracted
     - 52 to 862
     - 46 to 785
     - 59 to 940
     -
   * - gain, codes per nA of IS
     - extracted
     - 5.00
     - 4.56
     - 5.44
     -

The nonlinearity is at the level of the code quantisation (0.04 % of full scale
is 0.4 counts). The swing is set by the mirror's output cascode, not by the
integrator.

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

Mismatch runs
-------------

Each mismatch row runs its testbench with fixed seeds on the extracted leaves,
and every sample must hold its limit. The extracted column is from ``signoff run
signoff/rajir.toml``, the schematic column from ``signoff sim signoff/rajir.toml
hold trip comparator --schematic`` (with the other testbenches of the README's
run), both with the injection device at 16u/1u. The trip's spread grew from
-0.59 to +0.49 mV with the 4u/1u device (and MR at 1u/1u) to -0.45 to
+0.98 mV; which device's mismatch grew was not isolated.

The hold and the trip run at slow_cold, where the hold switch has its least
overdrive and RB is highest; the comparator at typ. With MS at 0.6/0.13 and the
dwell, the hold's samples spread by 0.02 mV. The comparator's offset is a
constant count of the cell; with the -0.5 K slot at 24 codes or more at
slow_cold (Cell results) and ``under_lim`` at 8, 15 codes of negative offset
would still clear ``under``, so the row's limit is 15 codes (it was 16 while
that slot read 27). Its samples are magnitudes.

==========================  =========  ==========  ========================  ========================
row (testbench, corner)     samples    limit       schematic                 extracted
==========================  =========  ==========  ========================  ========================
held_bias_mismatch (hold)   6          +/-2 mV     -0.02 to +0.04 mV         -0.01 to +0.01 mV
trip_mismatch (trip)        12         +/-1.5 mV   -0.83 to +0.53 mV         -0.45 to +0.98 mV
comparator_offset           20         15 codes    +1.00 to +9.00 codes      +3.00 to +10.00 codes
==========================  =========  ==========  ========================  ========================

Crossings
---------

Each block's shortest testbench ran once at ten crossings of the
specification's ranges that the three locked corners do not cover: slow and
cold at 1.32 V, slow and hot at 1.08 V, fast and cold at 1.32 V, fast and hot at
1.08 V, the passives' bcs against ss and their wcs against ff, and the skewed
sf and fs models at 1.08 V at both ends of the temperature range
(``signoff/crossings/rajir.toml``). ``make crossings JOBS=4`` runs
``signoff sim signoff/crossings/rajir.toml BENCH --corner C --samples 0`` for
thirteen testbenches at each crossing, every leaf but the pixel switches
extracted, and gathers the rows in ``build/crossings/summary``. It is a make
target and not part of CI. The figures below are from its last run, with the
injection device at 16u/1u and the 70 us settle: all 120 rows met.

==========================  ==========  ===================  ===================
row (testbench)             limit       worst crossing       best crossing
==========================  ==========  ===================  ===================
held_bias_error (hold)      +/-2 mV     -0.39 ff_hot_wcs     +0.006 ss_hot_low
linearity                   0.5 % FS    0.045 ff_hot_wcs     0.028 ss_cold_bcs
loop_phase_margin (loop)    55 deg      74.8 ff_cold_high    82.7 sf_cold_low
mirror_start (start)        1 LSB       0.19 ff_hot_wcs      0.0001 fs_cold_low
ota_gain (ota)              25 dB       34.6 sf_hot_low      39.3 fs_cold_low
bdi_trip_offset (bdi)       1 nA        0.84 ss_cold_high    0.47 fs_hot_low
ibsrc_ib_error (ibsrc)      3 %         1.93 fs_cold_low     0.06 ff_cold_high
ibsrc_ib_settling (ibsrc)   0.8 %       0.0015 ss_hot_low    0 ss_cold_bcs
mirror_ratio_error          1 %         0.44 ff_hot_wcs      0.05 ss_hot_low
integrator_reset_level      +/-1 mV     0.0002 ff_hot_wcs    0.000003 ss_hot_low
hold_injection              0.2 mV      0.067 ss_cold_bcs    0.043 fs_cold_low
bias_unit_current (bias)    10 %        3.5 ff_cold_high     0.12 ss_cold_high
search_latency_tail         60 steps    53.8 ss_hot_low      19.9 ss_cold_bcs
search_latency_centred      27 codes    22.8 ff_hot_wcs      15.5 ss_cold_bcs
==========================  ==========  ===================  ===================

The two latency rows came later than the rest, from ``signoff sim
signoff/crossings/rajir.toml latency --corner C --samples 0`` at each crossing
(Decision latency of the search); the other rows are from the run before.

The trip testbench's error (no row without samples) stayed within 0.02 to
0.16 mV, and the comparator's trip within 0.004 to 1.0 codes, at every crossing.

What failed at the crossings, and what mended it
   The first crossing run, with the injection device at 4u/1u and a 30 us
   settle, missed three things.

   * At the sf crossings the OTA's gain at the loop's operating point fell
     below its 25 dB line, and at sf_cold_low the loop had no unity-gain
     crossing: the slow NMOS needed a high gate on MI, which pushed ``out`` up
     until M1 left saturation. Three attempts were made. The 4u/1u device was
     the first. The OTA pair's n-well tied to vdd instead of the tail was the
     second, and did not bring the gain back (its figures were not kept). The
     third, MI at 16u/1u (0.14 V of Vgs at 150 nA at typ, 0.21 V at
     sf_cold_low), was kept, with MR at 4u/1u so that the replica keeps its
     quarter of MI's current density. The loop then met at sf_cold_low
     (77.8 deg on the schematic) and the OTA's gain read 35.1, 34.6 and
     38.1 dB at sf_cold_low, sf_hot_low and typ (``signoff sim
     signoff/crossings/rajir.toml ota --corner C``). The injection leaf grew to
     15.0 um high (Layout notes).
   * The loop testbench wrote no loop gain for the search case at 130 kohm at
     ss_hot_low (and in a CI run at typ): five trim steps had left IS more than
     2 % off its target. It now trims twelve times; this was a fault of the
     testbench.
   * ``mirror_start`` missed at the hot crossings at 5 nA (1.19 LSB at
     ff_hot_wcs, 1.62 at sf_hot_low, 3.18 at ss_hot_low), and with the 16u/1u
     device also at fast_hot. The settle is now 70 us (Settle of 70 us). At
     ff_hot_low, and in a CI run at fast_hot, the testbench gave no figure:
     five trim steps had left IS more than 5 % off 5 nA. It now trims ten
     times.

   No crossing is left unmet, so none is listed in ``signoff/pending``.

Failures met
------------

Test staircase built from the script's own step
   The first linearity test generated its ramp from the script's LSB constant,
   so a script that read 1 mV a count still passed. The test now types the
   bench's 0.5 mV, and a doubled step fails it.

Regulating the trim on the wrong current
   The start testbench first trimmed on the injection current, which at fast_hot
   includes about 50 nA of the other pixels' switch leakage, so it could not reach
   5 nA. It now trims on the bolometer's current beyond its current with the OTA
   off, which has the same leakage in it.

Analyses that follow a transient
   An operating point after a long transient did not converge in the hold and
   start testbenches, and values set with ``let`` were lost with the next
   analysis's plot. Each testbench trims all its cases first and carries values
   between analyses in ``set`` variables.
