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
     - cap_cmim 33 x 33
     - 1.4755 pF at bcs, 1.639 pF at typ and 1.802 pF at wcs, so 8 x CINT is
       11.80 pF at bcs and full scale is 151 nA of IS there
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

``benches/linearity.sp`` runs nine points, IS from 5 to 95 % of 150 nA in
equal steps. Each point has 40 steps of reset, 160 of integration and 1024 of
conversion, and IS stays on through the conversion so that the park switch
carries it. The ramp is a staircase of 0.5 mV every 0.25 us behind 1 kohm and
1 pF. ``tools/linearity.py`` reads the count at the first rise of cmp in each
conversion (1023 when cmp never rises), fits a least-squares line to the codes
that lie within 10 to 90 % of 1024 counts, and prints the largest deviation
as ``inl_pct`` in % of 1024 counts, with every point's code. It fails with
fewer than three codes in that range or with codes that fall as IS rises.

``benches/swing.sp`` integrates 150 nA of IS from reset to saturation over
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

All figures come from the schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
     - Limit
   * - linearity.inl_pct
     - 0.041
     - 0.044
     - 0.045
     - at most 0.5
   * - swing.linear_swing_v
     - 1.050
     - 0.9405 (mean minus 3 sigma, 40 samples)
     - 1.122
     - at least 0.45 at slow_cold
   * - codes, 5 to 95 %
     - 52 to 864
     - 47 to 787
     - 60 to 940
     -
   * - gain, codes per nA of IS
     - 6.02
     - 5.49
     - 6.53
     -

The nonlinearity is at the level of the code quantisation (0.04 % of full
scale is 0.4 counts). At slow_cold the forty samples of linear swing lie
between 0.941 and 0.960 V with a sigma of 4.2 mV, so the limit is set by the
mirror's output cascode, not by the integrator.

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
