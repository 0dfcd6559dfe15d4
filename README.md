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
Each figure names the run that made it. All transistor figures are from the
schematic with estimated wire loads, except the last row, which comes from
the extraction of the drawn pump and DAC. olite_pump_dac is the only block
drawn so far, and the whole loop still simulates its schematic.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_typical | mean-code error at most 0.5 LSB at tt | 0.280 LSB, met | convert, tt, CI run of 2026-12-21 20:45 on a clean clone and `signoff sim` run of 19:50 |
| function | mean-code error at most 0.75 LSB | 0.280 (tt), 0.256 (ss_cold), 0.310 LSB (ff_hot), met | convert, the same runs at the three corners |
| gain_error | at most 4% | 3.73 (tt), 1.55 (ss_cold), 3.24% (ff_hot), met | convert, the same runs |
| power | at most 1000 µW at tt | 448 µW, met | convert, tt, the same run |
| trim_cover | at least 2 spare steps | 7.2 (tt), -4.8 (ss_cold), -11.9 steps (ff_hot) without mismatch; -30.8 to +11.1 steps with 8 mismatch samples at each corner, 19 of 24 below 2, missed | trim, `signoff sim` runs of 19:50, and the CI run of 2026-12-21 20:45 on a clean clone |
| dac_unit_mismatch | sigma at most 0.5% | 0.153% at tt, met | dac_unit, 30 mismatch samples, CI run of 2026-12-21 20:45 on a clean clone |
| offset_calibrated, sndr, sndr_stretch, offset_untrimmed | 10 ps, 58 dB, 66 dB, 40.6 ps | not built | model bench (not built) |
| model_agreement | at most 2% of full scale | not built | agree bench (not built) |
| logic_bench, logic_reset | no failures, no unknown outputs | not built | controller benches (not built) |
| flow_violations, setup_slack, hold_slack | none, at least 0 ns | not built | OpenROAD flow (not built) |
| detector_skew (own) | sigma at most 7 ps at tt and ss_cold | 2.7 (tt), 5.6 ps (ss_cold), met | edges, 8 mismatch samples, CI run of 2026-12-21 20:45 on a clean clone |
| calibration_blind_skew (own) | within ±2 ps at 3 sigma at tt and ss_cold | -1.28 to +0.82 ps, met | edges, 8 mismatch samples, CI run of 2026-12-21 20:45 on a clean clone |
| reset_overlap (own) | 500 to 1600 ps | 683 (ff_hot) to 1358 ps (ss_cold), met | edges, CI run of 2026-12-21 20:45 on a clean clone |
| sar_decisions, comp_missed (own) | none | none, met | quantizer, CI run of 2026-12-21 20:45 on a clean clone |
| comp_decision (own) | at most 1800 ps | 1274 ps at ss_cold, met | quantizer, CI run of 2026-12-21 20:45 on a clean clone |
| array_settle, array_settle_fall (own) | at most 1250 ps | 980 and 1173 ps at ss_cold, met | quantizer, CI run of 2026-12-21 20:45 on a clean clone |
| retime_width (own) | at most 10 ps | 2.1 ps at ss_cold, met | retime, CI run of 2026-12-21 20:45 on a clean clone |
| retime_stray, retime_powerup (own) | none | none, met | retime, CI run of 2026-12-21 20:45 on a clean clone |
| pump_leak (own) | within ±0.3% of C_T | -0.55 to -0.60% over the corners, missed | pump, CI run of 2026-12-21 20:45 on a clean clone |
| dac_leak (own) | within ±0.3% of C_T | -0.55% at ss_cold, -0.23% at ff_hot, missed at tt and ss_cold | pump, CI run of 2026-12-21 20:45 on a clean clone |
| pump_slope_match (own) | within ±0.15% | -0.0131% at worst (ss_cold), met | pump, CI run of 2026-12-21 20:45 on a clean clone |
| pump_width_bend (own) | at most 0.3 fC | 0.56 to 1.87 fC, missed | pump, CI run of 2026-12-21 20:45 on a clean clone |
| gain_window (own) | gain from 0.965 to 0.985 | 0.963 (tt), 0.985 (ss_cold), 0.968 (ff_hot), missed at tt | convert, CI run of 2026-12-21 20:45 on a clean clone |
| calibration loop (own, no row) | loop and trim bench within one trim step at code 16 | 1.7, 15.9 and 3.2 steps apart at tt, ss_cold and ff_hot, missed | `make calloop` and trim, runs of 2026-12-21 19:50, schematic, datasheet section 5.6 |
| range run (own, no row) | ±1.0 ns converts with OVERLOAD low, ±1.1 ns raises it, a missing STOP recovers, both window ends convert | 8 cases missed over four corners, before the detector was rebuilt; not run since | `make range` of 2026-12-21 13:43, schematic, datasheet section 5.4 |
| dac_unit_mismatch, drawn block | sigma at most 0.5% | 0.183% at tt, open until olite_bias is drawn | dac_unit, 30 mismatch samples, olite_pump_dac extracted, signoff run of `signoff/olite_pump_dac.toml` of 2026-12-21 13:29 |

CI on that clean clone took 1112 s of wall time on 8 cores and 126
CPU-minutes, within the 200 that a machine of 2 cores allows. `.ci/run`
prints both at its end, with each configuration's CPU time.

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
first with `make layout`, and prints its wall and CPU time. While designing, `make sim
BENCH=pump CORNER=ss_cold` runs one bench at one corner without mismatch
(`SAMPLES=8` adds mismatch samples), and `make slope` prints the pump's
`|I_dn/I_up - 1|` at the three corners. `make crossing` runs the block
benches once at the crossing corners of `runs/olite_crossing.toml`, outside
CI and in about an hour on two cores, and prints each bench's figures with
signoff's verdicts per corner. `make crossing-table` prints that table again
from the last run. `make calloop` runs the whole loop in calibration routing
with the trim held at `CALLOOP_TRIM` (16 by default) at tt, ss_cold and
ff_hot side by side, in about 25 minutes on three cores, and prints each
corner's offset and the top plate's rest level.

## Sign-off

`signoff` is the sign-off command that this project needs and does not
contain. `signoff run signoff/olite.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits,
which are locked in `signoff/olite.limits.toml`. `signoff run
signoff/olite_pump_dac.toml` signs off the drawn pump and DAC on its own,
with DRC in the kit's KLayout deck and in Magic, LVS, extraction and the DAC
unit's mismatch on the extraction. The last line of its output
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which is the one
list of what is not met or not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one analog leaf cell for each file |
| `layout/` | the gdstk script that draws olite_pump_dac |
| `top/` | the analog core with estimated wire loads |
| `rtl/` | the controller `olite_ctrl` |
| `benches/` | ngspice decks, the co-simulation adapter and generated stimulus |
| `olite/` | measurement code in Python |
| `tests/` | tests of the measurement code and the controller testbench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and failure notes |
