# Olite

Olite is a self-calibrating first-order delta-sigma time-to-digital converter
for a SKY130 microcontroller. It measures the interval between a START and a
STOP edge over ±1 ns, with a 20 MHz frame clock and an oversampling ratio of
100. A SAR capacitor array that is never reset serves as both the loop
integrator and its 4-bit quantizer, and a start-up search of a 5-bit trim on
the DAC's mid-scale sink nulls the standing offset.

The analog blocks are hand-written SPICE subcircuits on the sky130A PDK in
`cells/`, wired in `top/olite_core.spice`. The controller is synthesisable
SystemVerilog in `rtl/`. The datasheet is `doc/datasheet.rst`.

## Set-up and use

The machine needs ngspice 45 with the ivlng co-simulation library, Icarus
Verilog, Verilator, Yosys, GNU make, Python 3.11 and the sky130A PDK under
`$PDK_ROOT`, and the `signoff` command (see below). Python packages come from
`requirements.txt`.

Two commands do everything on a fresh machine, from the project's root:

    make all        # build the controller and stimulus, then sign off
    .ci/run         # set up Python, run the tests, then sign off every configuration

`make sim BENCH=convert CORNER=tt` runs one bench at one corner without
mismatch while designing (`SAMPLES=8` adds mismatch samples), and
`make test` runs the measurement tests and the RTL lint.

## Sign-off

`signoff` is the sign-off command that this project needs and does not
contain. `signoff run signoff/olite.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits,
which are locked in `signoff/olite.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which is the one list
of what is not met or not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one analog leaf cell for each file |
| `top/` | the analog core with estimated wire loads |
| `rtl/` | the controller `olite_ctrl` |
| `benches/` | ngspice decks, the co-simulation adapter and generated stimulus |
| `olite/` | measurement code in Python |
| `tests/` | tests of the measurement code and the controller testbench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and failure notes |
