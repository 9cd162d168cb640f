Layout notes
============

The core ``rajir_core`` is drawn by KLayout scripts in ``layout/``, one a leaf and one
that assembles the core, with the kit's PCells (library ``SG13_dev``) and wires placed by
coordinates. You build every layout with ``make layout`` and the core's picture with
``make picture``. Each drawn leaf has a configuration of its own,
``signoff/rajir_LEAF.toml``, which holds it to zero DRC errors and an LVS match and runs
one row on the extracted leaf. ``signoff/rajir_core.toml`` does the same for the
assembled core with the held-bias error. In ``signoff/rajir.toml`` every leaf has its
``layout`` key, so every row there simulates the leaves extracted one by one.

Floorplan
---------

The core is 68 x 68 um, the footprint of four by four 17 um pixels. Leaves are placed by
translation only. Devices and their own wiring use Metal1 and Metal2. The core wires the
leaves on Metal3 (horizontal) and Metal4 (vertical), landing on each leaf's Metal2 pads
with Via2. Metal5, MIM and TopMetal1 belong to the MIM capacitors, which lie over the
devices.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Origin (um)
     - Size (um)
     - Top layers
   * - rajir_integrator
     - (0, 0)
     - 37.4 x 38.6
     - CINT over the whole lower-left quarter, L1
   * - rajir_comparator
     - (14.5, 0.5)
     - 22.40 x 11.94
     - none, under CINT
   * - rajir_bdi
     - (0.5, 13.5)
     - 24.14 x 15.0
     - none, under CINT
   * - rajir_mirror
     - (0.5, 29.0)
     - 30.04 x 10.62
     - none, under CINT
   * - rajir_ota
     - (0.5, 39.8)
     - 29.4 x 12.4
     - CC at its right end
   * - rajir_hold
     - (0, 0)
     - spans the core; devices in 6.4 x 12.4
     - four CB plates: three over the front end's quarter, one over the IB
       source's lower half
   * - rajir_ibsrc
     - (38.6, 0)
     - 29.25 x 48.0
     - CIBREF and CVG over its upper half
   * - rajir_bias
     - (38.6, 49.2)
     - 29.34 x 14.75
     - C0 and C1 over its own devices

Matching
--------

* OTA: the pair M1/M2 side by side in the tail's well, one 1 um finger each, in the same
  orientation, with a 1u/1u dummy at each end tied to the tail. The load M3/M4 is one row
  with a dummy at each end. Splitting the pair into two 0.5 um fingers each (ABBA) cost
  1.6 dB of gain at fast_hot, below the leaf's row, so one finger each was kept.
* Injection: MI is four 4 um fingers and its replica MR the fifth on one diffusion, with a
  4u/1u dummy at each end. The trip-current stack and the sink stack are four interleaved rows in
  one orientation. MPA and MPC are ABBA with 1 um fingers.
* Mirror: one row of dummy, four input units, the output unit, four input units and
  dummy, every unit in the same orientation, with the two cascodes in a row below.
* IB source: MPREF and MPLEG share a common centroid in one stack (dummy, MPLEG, MPREF,
  well tie, MPREF, MPLEG, dummy). RREF sits next to the tapped string, all of one width
  and orientation.
* Comparator: the pair and the load are each an ABBA row with dummies at the ends.
* Bias: the reference MN0 and the copy MN1 in a common-centroid row with dummies.
* Hold: the switch MS beside its half-size dummy MD, on one diffusion, the dummy on the
  hold side. Hold leaves the pair straight for its pad and via stack, away from the phase
  driver's nets (extracted coupling to ph 0.015 fF, to dg 0.058 fF).

Core
----

``layout/rajir_core.py`` reads each leaf's GDS, places it at its origin, and finds
every leaf pad by its label, so a leaf that is drawn again keeps its wiring. Each
net is a short list of Metal3 and Metal4 segments by coordinates: ``in`` runs from
the IB source's left edge to the OTA and the injection leaf and out to the port on
the left edge; ``out`` and ``x`` run down the left side; ``vbn`` takes one column
from the bias leaf to the OTA, the injection leaf and the comparator; ``hold`` rises
from the hold leaf's pad on Metal4 and runs west on Metal3 to the OTA, crossing
only the vdd and vbn columns and no control line. vdd and vss run as straps on
Metal3 between the quarters and columns on Metal4 to every leaf's pads. The
ports lie on the core's boundary, on Metal3 or Metal4, and the nets that
testbenches probe (hold, vint, x, out, vbn, vbpc, imir) carry labels in the top
cell.

The core is 68.00 x 68.00 um (4624 um2). ``signoff run signoff/rajir_core.toml``
finds no DRC error, matches 152 devices and 19 ports in LVS, and extracts 528 fF of
wiring. Its planted fault (``tests/faults/hold_via_missing.patch``) leaves out the
Via2 under the hold wire on the OTA's pad, and LVS refuses it.

Metal5 and the plates reach the core's edge at x = 0, y = 0 and y = 68 (CINT and
CB's bottom plates), and the bias leaf's plates reach x = 67.94. Cores that abut
in an array would need 0.105 um of each layer's spacing kept inside the edge;
that margin is not drawn yet.

The extracted core shows 1.98 fF between ``hold`` and ``vint``: about 1.2 fF from the
fourth CB plate and its strap beside CINT's top plate, and 0.8 fF from CB1's edge
facing CINT's. An integration that ends at 0.5 V moves the hold by about 0.46 mV
through it, in step with the signal, so it acts as a gain error of a fraction of a
percent. The hold testbench keeps CINT in reset and does not show it, and the cell
testbench runs the leaves extracted one by one, so no run covers it yet.

Failures met
------------

A taller injection leaf against the hold's pads (core)
   MI at 16u/1u (Crossings in the design notes) made ``rajir_bdi`` 3 um taller, and the
   mirror moved up from 26.5 to 29.0 um. Moving the OTA up as well put CC's TopMetal1
   within 1.64 um of a CB plate and merged the two plates; moving the mirror to 29.5 um
   put its vdd strap on the hold's ``phi_b`` pad. The mirror sits 0.5 um above the
   injection leaf and 0.18 um below the OTA, the OTA stays at 39.8 um, and the vss
   strap under the hold's pads now starts at the hold's vss pad: the left side reaches
   it through the comparator's row and the injection leaf's substrate rail.

``hold`` coupled to ``out`` through TopMetal1 (OTA, hold)
   The CB plates surround the OTA's CC on three sides, 1.8 to 2.1 um apart, and CC's
   top plate was ``out``: 2.4 fF between ``hold`` and ``out``. ``out`` moves 0.56 V when
   each slot's loop takes over, so on the extracted core the hold moved 0.6 mV at
   slow_cold (-0.58 against +0.02 mV with the leaves extracted alone). CC's plates
   are swapped: its top plate is vss and shields ``hold``, and the extracted core
   reads -0.18 mV there.

Fourth CB plate joined across CINT (hold)
   The hold's top plates cannot cross CINT's TopMetal1 or the IB source's plates,
   so the fourth plate's top plate comes down through TopVia1 to a Metal5 island
   beside it and runs on Metal4 up the gap between the integrator's and the IB
   source's columns into the hold leaf.

A 1 um pair beside its well tie (OTA)
   The 1 um long pair left no room for the tie at the left end of the tail's well
   without bringing the well within 1 um of the bias block's vdd well (NW.b1 asks
   1.8 um). The tie runs as a 1 um ntap strip along the top of the well.

Dummy gate shorted to enb (comparator)
   Lowering the 2 um pair fingers put MNO's enb contact onto the right dummy's gate,
   which is tied to vdd, and LVS found enb shorted to vdd. The contact sits clear of
   the dummy's gate.

C0 did not fit the bias leaf's region (bias)
   A 14 x 14 um MIM needs a 15.2 um Metal5 plate, taller than the region's 14.8 um. C0
   is 15.31 x 12.8 um, the same capacitance.

Unwired chain strips shorted to vss (integrator)
   The unwired strips of the reset and stop stacks were lengthened for Metal1 area and
   reached the vss rail, so the stop switch tied imir to vss. The strips now end 0.2 um
   short of the rail.

pSD notches between columns (mirror, comparator)
   The PCells' own pSD, 0.18 um beyond the diffusion, left 0.16 um notches between columns
   set 0.52 um apart. One pSD box now covers each array.

Latch-up distance (mirror, IB source)
   With well ties only at one side or at the ends of a 49 um stack, parts of the arrays lay
   more than 20 um from a tie (LU.a). Ties were added along both edges, and MPREF was split
   into two halves with a tie between them, keeping the common centroid.

Narrow NMOS gate offset (comparator, hold)
   For fingers under 0.3 um the PCell places the gate 0.37 um from the diffusion edge
   instead of 0.34 um, so inverters' shared poly missed the NMOS gate. The scripts take the
   offset from the finger width.

Resistor heads beside another resistor (IB source)
   The salicide block extends 0.2 um past the poly, 0.02 um more than the gap at minimum
   pitch, so it reached the next resistor's poly beside a contact (Sal.d, Sal.e, Rppd.c).
   Heads now face only heads or the edge.

A via stack too small to connect (IB source)
   A 1 x 1 Metal2 to Metal5 stack leaves Metal3 and Metal4 pads under their minimum area, and
   the MIM's bottom plate floated. Every plate connection is a 2 x 2 stack.

Top plates left unconnected (hold)
   The cmim PCell pulls its TopMetal1 in from the MIM's edge by 0.26 to 0.56 um on large
   plates, so joins taken from the MIM boxes missed it, LVS found three top-plate nets and
   the extracted injection read 17 to 34 mV. The joins now take each plate's real TopMetal1
   box, and run 1.8 um into it to avoid a neck under TopMetal1's 1.64 um width (TM1.a).

Coupling from imir into x (mirror)
   imir's Metal1 track first ran 16 um beside the x strip at 0.4 um, 1.5 fF that would feed
   imir's swing back into x. It now runs 1 um away (0.58 fF).

Narrow split pair lost gain (OTA)
   See Matching.
