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

RESULTS_TABLE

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
