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
| function_typical | mean-code error at most 0.5 LSB at tt | 0.182 LSB, met | convert, tt, `signoff sim` run of 2026-12-21 11:50 |
| function | mean-code error at most 0.75 LSB | 0.182 (tt), 0.267 (ss_cold), 0.571 LSB (ff_hot), met | convert, `signoff sim` runs of 2026-12-21 11:50 at the three corners |
| gain_error | at most 4% | 1.78 (tt), 3.21 (ss_cold), 5.88% (ff_hot), missed at ff_hot | convert, the same runs |
| power | at most 1000 µW at tt | 401 µW, met | convert, tt, the same run |
| trim_cover | at least 2 spare steps | 10.6 (tt), -6.4 (ss_cold), 9.9 steps (ff_hot) without mismatch; -18.7 to +11.6 steps with 8 mismatch samples at each corner, 8 of 24 below 2, missed | trim, `signoff sim` runs of 2026-12-21 13:35 to 13:43, and the CI run of 2026-12-21 on a clean clone |
| dac_unit_mismatch | sigma at most 0.5% | 0.153 (tt), 0.177 (ss_cold), 0.140% (ff_hot), met | dac_unit, 30 mismatch samples, `signoff sim` runs of 2026-12-21 |
| offset_calibrated, sndr, sndr_stretch, offset_untrimmed | 10 ps, 58 dB, 66 dB, 40.6 ps | not built | model bench (not built) |
| model_agreement | at most 2% of full scale | not built | agree bench (not built) |
| logic_bench, logic_reset | no failures, no unknown outputs | not built | controller benches (not built) |
| flow_violations, setup_slack, hold_slack | none, at least 0 ns | not built | OpenROAD flow (not built) |
| retime_width (own) | at most 10 ps | 2.1 ps at ss_cold, met | retime, three corners, signoff run of 04:12, and ss_cold again by `signoff sim` at 12:57 |
| retime_stray, retime_powerup (own) | none | none, met | retime, signoff run of 04:12 |
| pump_leak (own) | within ±0.3% of C_T | -0.58 (tt), -0.60 (ss_cold), -0.55% (ff_hot), missed | pump, `signoff sim` runs of 2026-12-21 11:02 to 12:57 |
| dac_leak (own) | within ±0.3% of C_T | -0.34 (tt), -0.55 (ss_cold), -0.23% (ff_hot), missed | pump, the same runs |
| pump_slope_match (own) | within ±0.15% | 0.0074 (tt), 0.0131 (ss_cold), 0.0045% (ff_hot) in magnitude, met | pump, `make slope` of 2026-12-21 |
| pump_width_bend (own) | at most 0.3 fC | 1.08 (tt), 0.56 (ss_cold), 1.87 fC (ff_hot), missed | pump, the same runs |
| range run (own, no row) | ±1.0 ns converts with OVERLOAD low, ±1.1 ns raises it, a missing STOP recovers, both window ends convert | 8 cases missed over four corners, every missing STOP and window end without EDGE_FAULT | `make range` of 2026-12-21 13:43, schematic, datasheet section 5.4 |
| gain_window (own) | gain from 0.965 to 0.985 | 0.982 (tt), 0.968 (ss_cold), 0.941 (ff_hot), missed at ff_hot | convert, `signoff sim` runs of 2026-12-21 11:50 |
| dac_unit_mismatch, drawn block | sigma at most 0.5% | 0.183% at tt, open until olite_bias is drawn | dac_unit, 30 mismatch samples, olite_pump_dac extracted, signoff run of `signoff/olite_pump_dac.toml` of 2026-12-21 13:29 |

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

`.ci/run` checks the tools and runs `make test`, which draws olite_pump_dac
first with `make layout`. While designing, `make sim
BENCH=pump CORNER=ss_cold` runs one bench at one corner without mismatch
(`SAMPLES=8` adds mismatch samples), and `make slope` prints the pump's
`|I_dn/I_up - 1|` at the three corners. `make crossing` runs the block
benches once at the crossing corners of `runs/olite_crossing.toml`, outside
CI and in about an hour on two cores, and prints each bench's figures with
signoff's verdicts per corner. `make crossing-table` prints that table again
from the last run.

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
