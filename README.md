<!-- ---------------------------------------------------------------------------
  README.md  Hybrid-PLL clock generator on ASAP7
---------------------------------------------------------------------------- -->

# fenhybrid-clockgen

A hybrid-PLL clock generator IP on ASAP7 at 0.7 V. It multiplies a 250 MHz
reference to 2.5 to 5.0 GHz in 250 MHz steps (N = 10 to 20) and divides the
result by 1, 2, 4 or 8 at its output. The proportional path is analog (tristate
PFD, charge pump, 2 kOhm with a 250 fF ripple capacitor, fine transconductor).
The integral path is digital: a sense-amplifier bang-bang detector feeds an
accumulator with a first-order delta-sigma, which drives a current DAC into the
tail of a banded four-stage pseudo-differential ring. A TSPC divider closes the
loop. The design is pre-layout, on the kit's predictive models.

```
 ref ─┬─► PFD ─► charge pump ─► R ∥ Cripple ─► vprop ─┐
      │    ▲         ▲ icp_code                      ▼
      │    │         │                      fine transconductor
      ├─► BBPD ─► accumulator + ΔΣ ─► current DAC ─► ring tail ─► 4-stage ring ─┬─► output divider ─► buffer ─► clk_out
      │    ▲          (logic, ref clock)                ▲ band[4:0]              │
      │    └──────────── fb ◄── TSPC divider ÷N ◄───────┼────────────────────────┘
      └─► logic: sequencer, band search, lock detection, registers
```

## Results

The figures below are from the schematic (pre-layout transistor netlists with
estimated wire loads) at tt unless a corner is named. Runs named "loop bench"
are `make loop` (signoff sim of the loop bench at tt) and "block run" figures
come from the first-cut block characterisation decks recorded in
doc/datasheet.rst. Model figures do not exist yet, because the loop model is not
built.

| Quantity | Result | Limit | Source and run |
|---|---|---|---|
| Settling of 100 ps phase error, N = 20 | 99.6 ps, then about 17% less each reference cycle | lock error 25 ps | loop bench, settling run (behavioural oscillator and dividers, other blocks transistors) |
| Whole transistor deck started in lock | 29.2 ps, then 23.1 ps; 20 ring cycles per fb period; pump and accumulator corrections of the right sign | count and sign | loop bench, transistor run (2-cycle design run) |
| Lock code at 5 GHz, band 7 | 370.8 (open loop: 4.946 GHz at 337, 5.048 GHz at 401) | inside 0 to 1023 | loop bench, open-loop transistor runs |
| Fine gain Kv_fine | 1.74 per volt of vprop | about 1.8 per volt | loop bench, ring fit |
| Whole-deck supply current, open loop at 5 GHz | 3.4 mA (2.4 mW) | 20 mW | loop bench, open-loop transistor run |
| Ring range at 2.0 mA tail current | 1.40 GHz (band 31) to 8.10 GHz (band 0) | 2.5 to 5.0 GHz covered | ring block run |
| Largest band step | 9.45% | 10% | ring block run |
| Integral path wired backwards (fb and fbb swapped at the detector) | 13 wrong-direction cycles, same phase sequence | integral_direction: none | loop bench settling run on a copy, 10 cycles |

The sign-off run of CI gives the figures at tt, ss and ff; its table is left in
build/signoff/clockgen/spec/table.md.

Rows not yet met or not yet built are listed in [signoff/pending](signoff/pending),
each with its reason. doc/datasheet.rst holds the full results and
doc/design_review.rst the review findings with the runs that cover them.

## Use

Two commands are used.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves (adding one cwire capacitor to every local net), builds the logic for d_cosim and runs the loop bench at tt |
| `make test` | Measurement unit tests, the integral path testbench in Icarus, and `signoff run signoff/clockgen.toml`; this is what `.ci/run` calls |

The project needs `signoff`, the sign-off command installed on the machine, with
ngspice 45 (BSIM-CMG through OSDI), xschem, Icarus Verilog, Yosys and the ASAP7
kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed
off. While rows stand in signoff/pending the run ends in `SIGNOFF OPEN`.

CI_TIME

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and the ASAP7 device symbols |
| spice/ | hand-written levels above the leaves |
| rtl/ | SystemVerilog logic |
| benches/ | command benches, measurements, behavioural stand-ins (benches/behavioural/, not part of the product) |
| tests/ | measurement tests, test inputs (cases/), outside files (fixtures/), planted faults (faults/) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
| tools/ | netlisting and build scripts |
