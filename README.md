# Rajir

Rajir is a bolometer readout unit cell for uncooled infrared imagers in IHP
SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, -20 to 50 C, no thermoelectric cooler).
One cell serves a 4 x 4 group of VOx pixels. It finds each pixel's bias VBn by
a ramp search through the injection loop's own OTA, holds it on a capacitor, and
skims the bias current IB with a cascoded source, so only the infrared signal
current IS and a small pedestal reach the integrator. A single-slope conversion
turns the integrated charge into a 10-bit code. The sequencer `rajir_seq`
(SystemVerilog) runs the cell at 0.25 us a step.

```
 pix[15:0] --sel--+-- in -----------------------------------------+
                  |                                               |
  rajir_ibsrc: IB into in (ibsec[3:0])           rajir_bdi: 5T OTA, (-) = in, (+) = hold
  rajir_hold: CB, NMOS switch, dummy <-- ramp_bias   out -> injection NMOS gate
                                                     replica trip current -> acq
  x (injection drain) -- rajir_mirror 8:1 -- imir -- rajir_integrator: CINT, reset, stop
                        rajir_comparator: (+) = ramp_conv, (-) = vint -- cmp
```

## Results

Figures come from `signoff sim` runs on the schematics (no layout yet), with the
command, corner and netlist named in each row. The specification's limits are in
`signoff/rajir.limits.toml`; every row that is not met stands in `signoff/pending`
with its reason.

All figures below come from one whole run, `signoff run signoff/rajir.toml`, on
the schematic netlists with estimated wire loads (no layout yet), at the
locked corners typ (tt, 1.2 V, 27 C, section 2), slow_cold (ss, 1.08 V, -20 C,
section 0, wcs passives) and fast_hot (ff, 1.32 V, 50 C, section 3, bcs
passives). The last column gives the row's status in that run.

| row (figure) | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| held-bias error (hold.error_mv) | -2 to 2 mV | -0.052 | +0.013 | -0.361 | met |
| nonlinearity (linearity.inl_pct) | at most 0.5 % FS | 0.041 | 0.030 | 0.028 | met |
| loop phase margin (loop.pm_deg) | at least 55 deg | 79.5 | 80.4 | 78.3 | met |
| linear swing, mean - 3 sigma of 40 samples (swing.linear_swing_v) | at least 0.45 V | | 0.947 | | met |
| noise (noise.noise_pa) | at most 80 pA | 1329 | 404 | 2062 | unmet, pending |
| power (cell.power_uw) | at most 9.6 uW | 1.35 | | | met |
| main function at typ (cell.bias_error_mv) | -2 to 2 mV | -0.118 | | | met |
| main function (cell.bias_error_mv) | -2 to 2 mV | -0.118 | -0.966 | -0.796 | met |
| section edge, 32.5 C in section 3 (cell.bias_error_mv) | -2 to 2 mV | | | +0.109 | met |
| model agreement (model.step_error_lsb) | at most 2 LSB | | | | not built, pending |
| logic testbench, reset, slack, violations | see the limits | | | | not built, pending |

The cell testbench runs the whole cell with `rajir_seq` in d_cosim, two thermal
pixels at RB -10 % (p0) and +10 % (p1), their search windows, and a 0 K, a 1 K
and a -0.5 K slot for each, with the clock stopped for 31 ms between a pixel's
slots. Its other figures in the same run:

| figure | typ | slow_cold | fast_hot | fast_hot at 32.5 C |
|---|---|---|---|---|
| bias error p0 / p1 (mV) | -0.118 / +0.044 | -0.398 / -0.966 | -0.796 / -0.538 | -0.082 / +0.109 |
| codes p0: 0 K, 1 K, -0.5 K | 339, 515, 254 | 103, 198, 51 | 567, 795, 457 | 437, 697, 312 |
| codes p1: 0 K, 1 K, -0.5 K | 281, 456, 196 | 81, 176, 32 | 478, 705, 368 | 369, 629, 243 |
| search frames to acquire | 3 | 2 | 3 | 2 |
| power (uW) | 1.35 | 1.12 | 1.65 | 1.60 |

The noise row fails on the OTA input pair's flicker noise. A pair large enough
for it would discharge the hold capacitor faster than the held-bias error
allows, and the held-bias error is the specification's main figure, so it wins.
The design notes give the analysis and the attempts.

## Getting started

The project needs the tools of the machine it was built on: ngspice 45 with
d_cosim, xschem, Icarus Verilog, Verilator, Yosys with read_slang, Python 3 and
the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the project's
sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run the main job, the whole cell at the typical corner, which prints the codes of
both pixels and their bias errors:

    make sim BENCH=cell CORNER=typ

Run the tests:

    make test

`make sim BENCH=<bench> CORNER=<corner>` runs any testbench (hold, linearity, loop,
swing, noise, cell) at one corner (typ, slow_cold, fast_hot). `make signoff` runs
every configuration in `signoff/` whole, as CI does in `.ci/run`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibref | in | 0.5 uA drawn out of the pin, the IB reference |
| iamp | in | 200 nA into the pin, the amplifier bias |
| ibsec[3:0] | in | IB temperature section, one-hot; all low turns IB off |
| ramp_bias | in | bias ramp, 0.20 to 0.60 V, 97.66 uV a code |
| ramp_conv | in | conversion ramp, 0 to 0.512 V, 0.5 mV a code |
| phi_b | in | high: the hold tracks ramp_bias |
| ota_en | in | high: OTA on |
| acq_en | in | high: trip digitiser on |
| int_rst | in | high: CINT reset |
| int_en | in | high: mirror output into CINT |
| cmp_en | in | high: comparator on |
| acq | out | high when the injection current passes the trip current |
| cmp | out | high when ramp_conv passes vint |
| sel[15:0] | in | pixel select (rajir_cell only) |
| pix[15:0] | inout | pixel terminals, bolometers to vss (rajir_cell only) |

The mirror's output `imir` is a net of its own between `rajir_mirror` and
`rajir_integrator`, because the integrator's stop switch must park it while
CINT holds. `rajir_ibsrc` has a `vss` pin for the buffers of its section inputs.

## Sequencer

`rajir_seq` holds, for each pixel, a 12-bit bias code, its section and a valid
bit. Every slot starts with one idle step in which it latches the section and
chooses the phase, so `cal`, `run` and `ibsec_in` may change while the clock is
stopped.

| port | direction | function |
|---|---|---|
| clk, rst_n | in | 4 MHz step clock, asynchronous reset |
| cal, run | in | search windows (the shutter closed), or measuring slots |
| ibsec_in[1:0] | in | section, taken at each slot's first step |
| pedestal[31:0] | in | pedestal register of each section, 8 bits each |
| win | in | window mode: transfers start 16 codes before the target, a conversion ends at its code, and disabled pixels get no slot |
| slow_search | in | two steps a code in the search window |
| conv_lo[9:0], conv_hi[9:0] | in | count range of a conversion (0 and 1023 for the whole ramp) |
| under_lim[9:0] | in | codes at or below it raise `under` |
| pixel_mask[15:0] | in | pixels in use |
| load, load_pixel[3:0], load_code[11:0] | in | writes a pixel's starting code for the search |
| acq, cmp | in | the cell's decisions, synchronised inside |
| sel[15:0], ibsec[3:0], ota_en, acq_en, phi_b, int_rst, int_en, cmp_en | out | cell controls |
| count[11:0], ramp_sel | out | column ramps: the count, and which ramp it drives |
| code[9:0], code_valid, pixel[3:0] | out | the slot's result |
| miss, over, under, search_req, frame_start | out | flags, and the first step of a frame |

A window without a crossing raises `miss` when the pixel had a valid code (or
the window is at the end of the ramp), clears the valid bit and moves the next
window 64 codes up (no trip) or down (a trip at the first sample).
A trip more than 4 codes from the window's centre re-centres the next window. A
conversion without `cmp` gives 1023 and `over`. A pixel without a valid code for
the current section gets no transfer and raises `search_req`; code + pedestal
above 4095 raises `miss`. `rtl/rajir_seq_cosim.sv` wraps it for d_cosim with one
32-bit input vector and two 32-bit output vectors, because d_cosim passes at
most 32 bits a port.

The cell testbench converts from code 0 and stops at the comparator's decision
instead of converting a 64-code window around an expected code: the 0 K code
moves with the bias error that the testbench measures, so it cannot be known to
32 codes before the run.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | `rajir_core` (every leaf but the pixel switches) and `rajir_cell` |
| rtl/ | `rajir_seq` and its d_cosim wrapper |
| benches/ | testbenches, the thermal bolometer model and the cell testbench's host |
| tools/ | scripts that compute figures from testbench output |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the scripts and the bolometer model |
| doc/ | design review and design notes |
