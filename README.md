# Olite

Olite is a self-calibrating first-order delta-sigma time-to-digital converter
for a SKY130 microcontroller. It measures the interval between a START and a
STOP edge over ±1 ns, with 20 MHz frames and an oversampling ratio of 100. A
SAR capacitor array that is never reset serves as both the loop integrator
and its 4-bit quantizer, and a start-up search of a 5-bit trim on the DAC's
mid-scale sink nulls the standing offset.

```
 IREF --> olite_bias ==== VBP VCP VCP2 VBN VCN VCN2 ====+
                                                        |
 START -+-> olite_pfd --UP/DN--> olite_pump_dac ---------+-- TOP --> olite_cdac (8C 4C 2C C C)
 STOP  -+   (mux, PFD, VBN ramp) (pump, 15 units, sink,  |            |
             ^ ARM CAL            trim; switches below   |            v
             |                    the cascodes)          +--> olite_comp (TOP against REFP) --CMP--+
             |                           ^ steering drives                                         |
             |                    olite_retime (shared DAC edges on CLK)                           |
             |                           ^ DAC_EN SINK_EN TRIM                                     |
 CLK 160 MHz, RST_N --> olite_ctrl: frame sequencer, SAR register, checks, trim search <-----------+
                        --> CODE[3:0] VALID FRAME TRIM[4:0] CAL_BUSY OVERLOAD EDGE_FAULT
```

The analog blocks are hand-written SPICE subcircuits on the sky130A PDK in
`cells/`, wired in `top/olite_core.spice`. The controller is synthesisable
SystemVerilog in `rtl/`. The datasheet is `doc/datasheet.rst`, the review of
the plan `doc/design_review.rst`, and every design failure met on the way is
noted with its cause and fix in `doc/failures.rst`.

## Results

The table gives every row of the specification and the project's own rows.
Each figure names the run that made it. olite_pump_dac and olite_bias are
drawn, and every bench simulates them from their merged extractions. The
other blocks are simulated from their schematics with estimated wire loads
between blocks.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_typical | mean-code error at most 0.5 LSB at tt | 0.232 LSB, met | convert, tt, CI run of 2026-12-22 01:35 on a clean clone |
| function | mean-code error at most 0.75 LSB | 0.232 (tt), 0.321 (ss_cold), 0.540 LSB (ff_hot), met | convert, the same run at the three corners |
| gain_error | at most 4% | 3.33 (tt), 2.69 (ss_cold), 4.52% (ff_hot), missed at ff_hot | convert, the same run |
| power | at most 1000 µW at tt | 461 µW for the analog core's VDD, met | convert, tt, the same run |
| power_total_uw (own goal) | the core and the controller together at most 1000 µW at tt | 461.5 + 489.2 = 950.7 µW, met (core with olite_pump_dac and olite_bias extracted, the controller as its synthesized netlist on kit cells extracted from their layouts) | convert (CI run of 2026-12-22 20:24) and controller (run of 2026-12-23 01:22), tt |
| controller_power (own) | at most 500 µW at tt | 489.2 µW in conversion, 481.4 µW in the trim search, met | controller, tt, the same run |
| trim_cover | at least 2 spare steps | 10.8 (tt), 7.4 (ss_cold), -0.6 steps (ff_hot) without mismatch; -4.1 to +12.7 steps with 8 mismatch samples at each corner, 8 of 24 below 2, missed | trim, `make range` of 2026-12-22 01:35, and the same CI run |
| dac_unit_mismatch | sigma at most 0.5% | 0.156% at tt, met, on the extractions of both drawn blocks | dac_unit, 30 mismatch samples, the same CI run, both configurations |
| offset_calibrated, sndr, sndr_stretch, offset_untrimmed | 10 ps, 58 dB, 66 dB, 40.6 ps | not built | model bench (not built) |
| model_agreement | at most 2% of full scale | not built | agree bench (not built) |
| logic_bench, logic_reset | no failures, no unknown outputs | not built | controller benches (not built) |
| flow_violations, setup_slack, hold_slack | none, at least 0 ns | not built | OpenROAD flow (not built) |
| detector_skew (own) | sigma at most 7 ps at tt and ss_cold | 3.3 (tt), 7.9 ps (ss_cold), missed at ss_cold | edges, 8 mismatch samples, the same CI run |
| calibration_blind_skew (own) | within ±2 ps at 3 sigma at tt and ss_cold | -1.49 to +1.53 ps, met | edges (START and STOP through 50 Ω), 8 mismatch samples, the same CI run |
| reset_overlap (own) | 500 to 1600 ps | 708 (ff_hot) to 1443 ps (ss_cold), met | edges, the same CI run |
| sar_decisions, comp_missed (own) | none | none, met | quantizer, the same CI run |
| comp_decision (own) | at most 1800 ps | 1274 ps at ss_cold, met | quantizer, the same CI run |
| array_settle, array_settle_fall (own) | at most 1250 ps | 980 and 1173 ps at ss_cold, met | quantizer, the same CI run |
| retime_width (own) | at most 10 ps | 2.0 ps at ss_cold, met | retime, the same CI run |
| retime_stray, retime_powerup (own) | none | none, met | retime, the same CI run |
| pump_leak (own) | within ±0.3% of C_T | -0.74 to -0.86% over the corners, missed | pump, the same CI run |
| dac_leak (own) | within ±0.3% of C_T | -0.36 to -0.67% over the corners, missed | pump, the same CI run |
| pump_slope_match (own) | within ±0.15% | -0.0133% at worst (ss_cold), met | pump, the same CI run |
| pump_width_bend (own) | at most 0.3 fC | 0.61 to 2.79 fC, missed | pump, the same CI run |
| gain_window (own) | gain from 0.965 to 0.985 | 0.967 (tt), 0.973 (ss_cold), 0.955 (ff_hot), missed at ff_hot | convert, the same CI run |
| calibration loop (own, no row) | loop and trim bench within one trim step at code 16 | 12 to 13 ps apart at the three corners, missed; not run on the extracted core | `make calloop` and trim, schematic, datasheet section 5.6 |
| range run (own, no row) | ±1.0 ns converts with OVERLOAD low, ±1.1 ns raises it, a missing STOP recovers, both window ends convert | every case at tt and ff_hot; at ss_cold the early end spans 12.0 codes for ±1.0 ns, missed, because ARM reaches the core late; -1.0 ns at both window ends missed with res high and cap low | `make range` of 2026-12-22 01:35, extracted core, datasheet section 5.4 |
| ARM timing (own, no row) | gain error within 4% at the early window end at ss_cold | within 4% for ARM at the core's pin 1.52 to 1.77 ns after e1; 4.05% at 1.36 ns | `make arm` of 2026-12-22, extracted pump, DAC and bias, datasheet section 3.1 |
| start-up (own, no row) | pump current within 0.1% before RST_N is released | 133.4 to 143.0 µs after the supply ramp, so RST_N waits 150 µs | `make startup` of 2026-12-22, extracted pump, DAC and bias, datasheet section 3.2 |

The first layout of the drawn pump and DAC lowered the loop's gain from 0.969
to 0.932 at tt and moved the untrimmed offset by -28 to -69 ps over the
corners, through the wiring on the nodes of the DAC units' heads. With the
heads redrawn the extraction moves the gain by under 0.3% at tt and the
offset by -2 to -15 ps (`doc/failures.rst`, notes 64 and 65).

The convert bench's mean codes lie within 0.014 code of a tight reference
run of the same deck on the present circuit (`make reference` of 2026-12-22
02:04, datasheet section 5.2). The whole loop runs at 228 s of one core per
simulated µs at the bench's setting, measured alone on the extracted core
before the unit heads were redrawn.

CI on a clean clone of commit 594ad75 (2026-12-23 03:04) took 2533 s of
wall time on 8 cores, with nothing else running, and 255 CPU-minutes, over
the 200 that a machine of 2 cores allows (2754 s and 283 CPU-minutes for
acc061f at 01:50). The machine ran slower that day:
the retime bench alone took 178 s of CPU at tt on 2026-12-23 02:40 against
70 s on 2026-12-22 01:10, and each convert run took 1647 to 1731 s of
analysis in CI, with decks unchanged since the CI run of 653cbfa
(2026-12-22 20:24), which took 1425 s and 139 CPU-minutes. The controller
bench, now on kit cells extracted from their layouts, took 671 s of
analysis in the run of 03:04 against 463 s on the plain netlists at 20:24.
`.ci/run` prints both at its end, with each
configuration's CPU time. The table below gives each bench's CPU time,
measured with `/usr/bin/time` around `signoff sim` on 2026-12-22 01:10 at
tt on the extracted core, before the unit heads were redrawn, with few other
simulations on the machine, and the count that CI runs.

| Bench | Runs in CI | CPU of one measured call | CPU in CI, estimated |
|---|---|---|---|
| convert | 3 corners | 535 s (2.195 µs of loop) | 27 min, about a quarter more under load |
| trim | 8 samples at 3 corners | 122 s | 49 min |
| edges | 8 samples at tt and ss_cold, 3 corners | 69 s for 8 samples at tt | 4 min |
| pump | 3 corners | 117 s | 6 min |
| retime | 3 corners | 70 s | 3.5 min |
| quantizer | 3 corners | 51 s | 2.6 min |
| dac_unit | 30 samples in each configuration and in the unit_length fault | 59 s for 30 samples | 3 min |
| controller | tt | 671 s of analysis in the CI run of 2026-12-23 03:04, on kit cells extracted from their layouts | 11 min |

Open rows and parts not built yet are listed, each with its reason, in
`signoff/pending`.

## Set-up and use

The machine needs ngspice 45 with the ivlng co-simulation library, Icarus
Verilog, Verilator, Yosys, GNU make, Python 3.11 with its venv module, the
sky130A PDK under `$PDK_ROOT`, and the `signoff` command (see below). The
Python packages in `requirements.txt` are installed into `.venv` by make.

Two commands do everything on a fresh machine, from the project's root:

    make            # the main job: the convert bench at tt, mean codes and gain
    make test       # measurement tests, RTL lint and sign-off of every configuration

`.ci/run` checks the tools, runs `make test`, which draws olite_pump_dac
and olite_bias first with `make layout` and extracts them with `make
extract`, and prints its wall and CPU time. While designing, `make sim
BENCH=pump CORNER=ss_cold` runs one bench at one corner without mismatch
(`SAMPLES=8` adds mismatch samples), and `make slope` prints the pump's
`|I_dn/I_up - 1|` at the three corners. `make crossing` runs the block
benches once at the crossing corners of `runs/olite_crossing.toml`, outside
CI and in about an hour on two cores, and prints each bench's figures with
signoff's verdicts per corner. `make crossing-table` prints that table again
from the last run. `make calloop` runs the whole loop in calibration routing
with the trim held at `CALLOOP_TRIM` (16 by default) at tt, ss_cold and
ff_hot side by side, in about 25 minutes on three cores, and prints each
corner's offset and the top plate's rest level. `make reference` runs the
convert deck once at tt at the tight reference setting that the convert
bench's own setting is held against, in about 30 minutes of one core.
`make startup` runs the start-up bench at ss_cold, tt and ff_hot side by
side in under a minute and prints how long the pump current takes to settle
after power-up. `make arm` runs the ARM timing bench at ss_cold once for
each of nine ARM delays, side by side in about 20 minutes on eight cores,
and prints ARM's arrival at the core's pin with the gain error at the early
end of the window.

## Sign-off

`signoff` is the sign-off command that this project needs and does not
contain. `signoff run signoff/olite.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits,
which are locked in `signoff/olite.limits.toml`. `signoff run
signoff/olite_pump_dac.toml` signs off the drawn pump and DAC and the drawn
bias tree on their own, with DRC in the kit's KLayout deck and in Magic,
LVS, extraction and the DAC unit's mismatch on the extractions. The last line of its output
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which is the one
list of what is not met or not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one analog leaf cell for each file |
| `layout/` | the gdstk scripts that draw olite_pump_dac and olite_bias, and the merged extraction |
| `top/` | the analog core with the estimated wire loads between blocks |
| `rtl/` | the controller `olite_ctrl` and its clock gate |
| `synth/` | the controller's synthesis to kit cells, its SPICE netlist for the controller bench and the extraction of those kit cells from their layouts |
| `benches/` | ngspice decks, the co-simulation adapter and generated stimulus |
| `olite/` | measurement code in Python |
| `tests/` | tests of the measurement code and the controller testbench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and failure notes |
