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
     - see below
     - none, under CINT
   * - rajir_bdi
     - (0.5, 13.5)
     - 24.14 x 12.0
     - none, under CINT
   * - rajir_mirror
     - (0.5, 26.5)
     - 30.04 x 10.62
     - none, under CINT
   * - rajir_ota
     - (0.5, 39.8)
     - 29.4 x 12.4
     - CC at its right end
   * - rajir_hold
     - (0, 0)
     - spans the core
     - CB plates over the free top-layer areas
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
  orientation, with a 1u/0.5u dummy at each end tied to the tail. The load M3/M4 is one row
  with a dummy at each end. Splitting the pair into two 0.5 um fingers each (ABBA) cost
  1.6 dB of gain at fast_hot, below the leaf's row, so one finger each was kept.
* Injection: MI is four 1 um fingers and its replica MR the fifth on one diffusion, with a
  dummy at each end. The trip-current stack and the sink stack are four interleaved rows in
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

Failures met
------------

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
