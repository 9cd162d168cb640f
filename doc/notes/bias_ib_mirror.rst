IB source, output mirror and bias
=================================

IB source (rajir_ibsrc)
-----------------------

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
----------------------------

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
-----------------

``vbn`` keeps its definition. The ``vbpc`` branch was kept as drawn: it puts
``vbpc`` at 0.715 V at typ, 0.541 V at slow_cold and 0.891 V at fast_hot, which
leaves the mirror units 0.14 to 0.22 V of drain voltage. Wire loads were added
on ``vbn`` and ``vbpc``.

Noise
-----

You run the noise bench with ``signoff sim signoff/rajir.toml noise --corner
typ`` (or ``slow_cold``, ``fast_hot``). The bench (``benches/noise.sp``) sets
the hold so that IS is the pedestal over RB, as the search and the pedestal
leave it, and runs .noise with every device's own spectrum. ``tools/noise_window.py`` refers each
spectrum to IS through the transfer at 1 Hz, weights it by the sinc^2 of the
40 us window from 1 Hz to 100 MHz, and adds the devices of each block. It fails
when the device powers do not add up to the total, when a group has no device,
or when the reference resistors make no noise.

The bench prints these figures (schematic, with ``rajir_bdi`` as drawn). The
transfer from IS to ``imir`` is 0.117 to 0.120 rather than 1/8, because part of
IS goes into RB through the loop's finite gain, and every figure is referred
through the measured transfer.

=================  =========  =========  =========  ======
figure             slow_cold  typ        fast_hot   line
=================  =========  =========  =========  ======
noise_pa           404.0      1328.1     2061.6     80
noise_ib_pa        31.9       78.1       121.1      50
noise_ota_pa       401.3      1324.6     2056.3     45
noise_mirror_pa    33.7       56.8       83.6       32
noise_bias_pa      0.2        1.6        3.6        15
noise_switch_pa    1.7        3.8        14.1
noise_other_pa     1.8        5.0        7.7
is_na              14.6       36.7       51.8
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
