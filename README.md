# Rajir

Rajir is a bolometer readout unit cell for uncooled infrared imagers in IHP
SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, -20 to 50 C, no thermoelectric cooler).
One cell serves a 4 x 4 group of VOx pixels. It finds each pixel's bias VBn by
a ramp search through the injection loop's own OTA, holds it on a capacitor, and
skims the bias current IB with a cascoded source, so only the infrared signal
current IS and a small pedestal reach the integrator. A single-slope conversion
turns the integrated charge into a 10-bit code. The sequencer `rajir_seq`
(SystemVerilog) runs the cell at 0.25 us a step. The analog core `rajir_core`
is drawn in 68 x 68 um, the footprint of the 4 x 4 pixels it serves.

```
 pix[15:0] --sel--+-- in ---------------------------------------------+
                  |                                                   |
  rajir_ibsrc: IB into in (ibsec[3:0])        rajir_ota: 5T OTA, (-) = in, (+) = hold
  rajir_hold: CB, NMOS switch, dummy <-- ramp_bias       out -> rajir_bdi: injection NMOS,
                                                         replica trip current -> acq
  x (injection drain) -- rajir_mirror 8:1 -- imir -- rajir_integrator: CINT, reset, stop
                        rajir_comparator: (+) = ramp_conv, (-) = vint -- cmp
```

![Layout of rajir_core](doc/rajir_core_layout.png)

## Results

Each row of the specification and of the project is given in three views:

* *extracted*: every leaf but the pixel switches simulated from its extracted
  layout, leaf by leaf, with `rajir_core` and `rajir_cell` assembled in SPICE.
  These figures come from the whole run `signoff run signoff/rajir.toml`,
  except the rows of the cell testbench (power and the three main-function
  rows), which come from `signoff sim signoff/rajir.toml cell --corner C
  --samples 0` with the search as the Sequencer section below describes it.
* *core*: the held-bias error on the drawn and extracted core alone, from
  `signoff run signoff/rajir_core.toml`.
* *schematic*: every leaf from its schematic, from `signoff sim
  signoff/rajir.toml hold linearity loop swing noise cell start trip comparator
  --schematic -j 8`. This view was not run again after the search change, so
  its cell testbench rows (power and the three main-function rows) are from the
  sequencer before it.

The pixel switches (`rajir_pixsel`) are not part of the drawn core and are
simulated from their schematic in every view, so signoff reports cell-level rows
as "on the schematic". The corners are typ (tt, 1.2 V, 27 C, section 2),
slow_cold (ss, 1.08 V, -20 C, section 0, wcs passives) and fast_hot (ff,
1.32 V, 50 C, section 3, bcs passives). Rows that are not met are listed in
`signoff/pending` with their reasons, which CI prints. Ten further crossings of
the specification's ranges (`make crossings`) met every row they ran; the design
notes (Crossings) give their figures.

| row (figure) | limit | view | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| held-bias error (hold.error_mv) | -2 to 2 mV | schematic | -0.108 | +0.022 | -0.626 | met |
| held-bias error (hold.error_mv) | -2 to 2 mV | extracted | -0.086 | -0.003 | -0.476 | met |
| held-bias error (hold.error_mv) | -2 to 2 mV | core | -0.083 | -0.174 | -0.451 | met |
| nonlinearity (linearity.inl_pct) | at most 0.5 % FS | schematic | 0.000 | 0.057 | 0.073 | met |
| nonlinearity (linearity.inl_pct) | at most 0.5 % FS | extracted | 0.048 | 0.038 | 0.042 | met |
| loop phase margin, slot / search (loop.pm_deg) | at least 55 deg | schematic | 77.1 / 93.2 | 76.9 / 92.1 | 76.2 / 80.9 | met |
| loop phase margin, slot / search (loop.pm_deg) | at least 55 deg | extracted | 77.4 / 92.7 | 77.3 / 91.1 | 76.4 / 80.9 | met |
| linear swing, mean - 3 sigma of 40 samples (swing.linear_swing_v) | at least 0.45 V | schematic |  | 0.946 |  | met |
| linear swing, mean - 3 sigma of 40 samples (swing.linear_swing_v) | at least 0.45 V | extracted |  | 0.946 |  | met |
| noise (noise.noise_pa) | at most 80 pA | schematic | 529 | 165 | 820 | unmet, pending |
| noise (noise.noise_pa) | at most 80 pA | extracted | 529 | 165 | 820 | unmet, pending |
| power (cell.power_uw) | at most 9.6 uW | schematic | 3.13 |  |  | met |
| power (cell.power_uw) | at most 9.6 uW | extracted | 3.14 |  |  | met |
| main function at typ (cell.bias_error_mv) | -2 to 2 mV | schematic | +0.515 |  |  | met |
| main function at typ (cell.bias_error_mv) | -2 to 2 mV | extracted | +0.276 |  |  | met |
| main function (cell.bias_error_mv) | -2 to 2 mV | schematic | +0.515 | -0.860 | -0.447 | met |
| main function (cell.bias_error_mv) | -2 to 2 mV | extracted | +0.276 | -0.794 | -0.294 | met |
| section edge, 32.5 C in section 3 (cell.bias_error_mv) | -2 to 2 mV | schematic |  |  | +1.073 | met |
| section edge, 32.5 C in section 3 (cell.bias_error_mv) | -2 to 2 mV | extracted |  |  | +0.825 | met |
| mirror start, 5 to 20 nA (start.error_lsb) | at most 1 LSB | schematic | 0.0001 | 0.019 | 0.23 | met |
| mirror start, 5 to 20 nA (start.error_lsb) | at most 1 LSB | extracted | 0.0001 | 0.023 | 0.17 | met |
| held-bias error, 6 samples (hold.error_mv) | -2 to 2 mV | schematic |  | -0.02 to +0.04 |  | met |
| held-bias error, 6 samples (hold.error_mv) | -2 to 2 mV | extracted |  | -0.01 to +0.01 |  | met |
| trip point, 12 samples (trip.error_mv) | -1.5 to 1.5 mV | schematic |  | -0.83 to +0.53 |  | met |
| trip point, 12 samples (trip.error_mv) | -1.5 to 1.5 mV | extracted |  | -0.45 to +0.98 |  | met |
| comparator offset, 20 samples (comparator.trip_codes) | at most 15 codes | schematic | 1.0 to 9.0 |  |  | met |
| comparator offset, 20 samples (comparator.trip_codes) | at most 15 codes | extracted | 3.0 to 10.0 |  |  | met |
| search latency from a window's bottom, 1 / 2 steps a code (latency.tail_steps) | at most 60 steps | extracted | 40.9 / 42.8 | 16.3 / 19.9 | 38.2 / 43.5 | met |
| search latency from 4.5 codes below the trip, 1 / 2 steps a code (latency.centred_codes) | at most 27 codes | extracted | 19.5 / 12.3 | 15.6 / 9.7 | 21.6 / 13.7 | met |
| start-up search, whole cell at -2.5 C in section 0 (acquire.lost_pixels) | 0 pixels | extracted |  | 0 |  | met |
| start-up search logic, 1152 cases (acquire_logic.unacquired) | 0 pixels | logic | 0 |  |  | met |
| model agreement (model.step_error_lsb) | at most 2 LSB |  |  |  |  | not built, pending |
| logic testbench, reset, slack, violations | see the limits |  |  |  |  | not built, pending |

The cell testbench runs the whole cell with `rajir_seq` in d_cosim, two thermal
pixels at RB -10 % (p0) and +10 % (p1), their search windows, and for each a 0 K,
a 1 K, a -0.5 K and a 3 K cold slot (the last reads IB), with the clock stopped for
31 ms between a pixel's slots. Its other figures, extracted, from the same runs:

| figure | typ | slow_cold | fast_hot | fast_hot at 32.5 C |
|---|---|---|---|---|
| bias error p0 / p1 (mV) | -0.07 / +0.28 | -0.79 / -0.72 | -0.29 / +0.29 | +0.39 / +0.83 |
| codes p0: 0 K, 1 K, -0.5 K | 311, 489, 224 | 87, 181, 41 | 527, 761, 413 | 416, 684, 287 |
| codes p1: 0 K, 1 K, -0.5 K | 264, 442, 177 | 72, 166, 25 | 455, 689, 341 | 355, 622, 229 |
| IS at 0 K, p0 / p1 (nA) | 61.8 / 52.4 | 18.7 / 15.4 | 96.5 / 83.5 | 75.4 / 64.4 |
| search frames to acquire | 5 | 5 | 2 | 4 |
| power (uW) | 3.14 | 2.72 | 3.65 | 3.60 |

Each drawn leaf has a configuration of its own, which holds it to zero DRC
errors, an LVS match and one row on the leaf alone, extracted
(`signoff run signoff/rajir_LEAF.toml`):

| leaf | row (figure) | limit | typ | slow_cold | fast_hot | size (um) |
|---|---|---|---|---|---|---|
| rajir_ota | gain (ota.gain_db) | at least 25 dB | 38.1 | 38.5 | 37.2 | 29.40 x 12.40 |
| rajir_bdi | trip_offset (bdi.trip_offset_na) | at most 1 nA | 0.61 | 0.56 | 0.75 | 24.14 x 15.00 |
| rajir_ibsrc | ib_error (ibsrc.ib_error_pct) | at most 3 % | 0.002 | 1.99 | 0.95 | 29.25 x 48.00 |
| rajir_ibsrc | ib_settling (ibsrc.ib_settle_pct) | at most 0.8 % | 0.0002 | 0.0001 | 0.0001 | |
| rajir_ibsrc | ib_compliance (ibsrc.ib_in_delta_pct) | at most 0.1 % | | 0.0017 | | |
| rajir_mirror | ratio_error (mirror.ratio_error_pct) | at most 1 % | 0.062 | 0.058 | 0.440 | 30.04 x 10.62 |
| rajir_integrator | reset_level (integrator.reset_mv) | -1 to 1 mV | 0.00002 | 0.000003 | 0.0002 | 37.40 x 38.60 with CINT |
| rajir_comparator | trip_level (comparator.trip_mv) | at most 5 mV | 0.50 | 0.50 | 0.002 | 22.40 x 11.94 |
| rajir_hold | injection (hold.injection_mv) | at most 0.2 mV | 0.053 | 0.055 | 0.061 | spans the core (CB's plates) |
| rajir_bias | unit_current (bias.unit_error_pct) | at most 10 % | 0.40 | 1.16 | 1.95 | 29.34 x 14.75 |

The core is 68.00 x 68.00 um, 4624 um2 (`rajir_core.area_um2` of
`signoff run signoff/rajir_core.toml`), with zero DRC errors and an LVS match of
152 devices and 19 ports. Its picture is at the top of this file.

The noise row fails on the OTA input pair's flicker noise. A pair large enough
for it would discharge the hold capacitor faster than the held-bias error allows,
and the held-bias error is the specification's main figure, so it wins. The
design notes give the bound (Input pair size and the noise bound).

## Getting started

The project needs the tools of the machine it was built on: ngspice 45 with
d_cosim, xschem, KLayout with the kit's PCells, Magic and Netgen (which signoff
runs), Icarus Verilog, Verilator, Yosys with read_slang, Python 3 and the IHP
SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off
command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is on the pending list.

Build every netlist, layout and the sequencer:

    make all

Run the main job, the whole cell at the typical corner, which prints the codes of
both pixels and their bias errors:

    make sim BENCH=cell CORNER=typ

Run the tests:

    make test

| target | does |
|---|---|
| `make sim BENCH=<bench> CORNER=<corner>` | one testbench at one corner (hold, linearity, loop, swing, noise, cell, start, trip, latency, acquire, comparator; typ, slow_cold, fast_hot) |
| `make signoff` | every configuration in `signoff/` whole, as CI does in `.ci/run` |
| `make layout` | every leaf's layout and the core's, into build/gds |
| `make picture` | doc/rajir_core_layout.png from the core's layout |
| `make hold-leakage CORNER=<corner>` | the hold node's currents device by device, on the schematic |
| `make crossings JOBS=<n>` | each block's shortest testbench at the ten crossings of the specification's ranges |
| `make acquire-logic` | the search logic against a cell model with the decision's latency, as the `acquire_logic` bench runs it |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibref | in | 2 uA drawn out of the pin, the IB reference; the pin sits at 0.13 V at slow_cold |
| iamp | in | 200 nA into the pin, the amplifier bias |
| ibsec[3:0] | in | IB temperature section, one-hot; all low turns IB off. Section 0 serves -20 to -2.5 C, 1 serves -2.5 to 15 C, 2 serves 15 to 32.5 C and 3 serves 32.5 to 50 C. Over these spans the sections keep VBn within 0.25 to 0.49 V for pixels within 10 % of 200 kohm at 300 K, and the cell is specified for that range only |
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

The core's pins lie on its boundary on Metal3 and Metal4; the nets that the
testbenches probe (hold, vint, x, out, vbn, vbpc, imir) carry labels in its top
cell. The mirror's output `imir` is a net of its own between `rajir_mirror` and
`rajir_integrator`, because the integrator's stop switch must park it while CINT
holds.

## Sequencer

`rajir_seq` holds, for each pixel, a 12-bit bias code, its section and a valid
bit. Every slot starts with one idle step in which it latches the section and
chooses the phase, so `cal`, `run` and `ibsec_in` may change while the clock is
stopped. A slot transfers code + pedestal - 25 to the hold (the search decides
late, and these 25 codes centre the cell testbench's bias errors), settles 280
steps (70 us) with the pixel, IB and the OTA on, integrates 160 steps and
converts. A windowed transfer dwells 8 steps on its target before the hold
opens. A search window samples 64 codes at two steps a code and is centred
90 us after IB turns on, as the integration's middle is.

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

The decision `acq` lags the count by 3 to 13 us, longest when the count rests
far below the trip before the window. A window that has not decided by its last
code therefore keeps the count there and judges `acq` for up to 64 more steps; a
decided window ends two steps after its last code. A window without a decision
raises `miss` when the pixel had a valid code (or the window is at the end of
the ramp), clears the valid bit and moves the next window 56 codes up (no trip)
or down (a trip at the first sample), so consecutive windows share 8 codes. A
decision more than 4 codes from the window's centre moves the next window's
centre three quarters of the way to it, or onto the window's last code for a
decision in the tail. From reset a pixel reaches the top of the ramp in at most
72 windows. A conversion without `cmp` gives 1023 and `over`. A pixel without a valid code for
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
| layout/ | one KLayout script a leaf, the core's, the shared drawing primitives and the picture |
| rtl/ | `rajir_seq` and its d_cosim wrapper |
| benches/ | testbenches, the thermal bolometer model, the hosts of the cell and search testbenches, and the search logic testbench |
| tools/ | scripts that compute figures from testbench output |
| signoff/ | the configurations, the locked limits, the leaves' corners, the crossings and the pending list |
| tests/ | unit tests of the scripts and the bolometer model, and the planted faults |
| doc/ | design review, design notes, layout notes and the core's picture |
