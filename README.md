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
estimated wire loads) at tt unless a corner is named. Runs named "sign-off
run" are the benches inside `signoff run` on a clean clone (the ss tuning point
of that run failed on its first window, since fixed and not yet rerun), "loop
bench" runs are design runs of the loop bench at tt, and "block run" figures
come from the first-cut block characterisation decks recorded in
doc/datasheet.rst. Model figures do not exist yet, because the loop model is not
built.

| Quantity | Result | Limit | Source and run |
|---|---|---|---|
| Phase error after closing with 100 ps, N = 20 | 99.9 ps, then about 15% less each reference cycle; at most 5.2 ps at tt and 7.6 ps at ss over the last 10 cycles before the step | lock error at most 25 ps | loop bench settling runs in the sign-off run (behavioural oscillator and dividers, other blocks transistors) |
| After a 40 ps reference step | -36.5 ps, back to 4.3 ps in 40 cycles | | same run |
| Whole transistor deck started 10 ps from lock, 10 cycles | 9.4, 6.6, 4.6, 3.2 ps ... 1.6 ps; 0 fb periods without 20 ring cycles; 0 corrections of the wrong sign | none | loop bench transistor run, sign-off run at tt |
| Reference spur at 5 GHz | -53.0 dBc | at most -35 dBc | loop bench transistor run, sign-off run at tt, last five cycles |
| Power at 5 GHz (every analog block, 20 fF output load) | 2.51 mW | at most 20 mW | loop bench transistor run, sign-off run at tt |
| Lock code at 5 GHz, band 7 | 370.8 (open loop: 4.946 GHz at 337, 5.048 GHz at 401) | inside 0 to 1023 | loop bench, open-loop transistor runs |
| Fine gain Kv_fine | 1.74 per volt of vprop | about 1.8 per volt | loop bench, ring fit |
| Whole-deck supply current, open loop at 5 GHz | 3.4 mA (2.4 mW) | 20 mW | loop bench, open-loop transistor run |
| Range, lowest band at code 0 to highest band at code 1023 | 1.316 to 9.093 GHz at tt, 1.738 to 9.780 GHz at ff | bottom at most 2.5, top at least 5.0 GHz | tuning bench, sign-off run |
| Least band overlap | 14.3% at tt, 12.4% at ff | at least 5% | tuning bench, sign-off run |
| With every wire load doubled | top 8.945 GHz at tt, 9.627 GHz at ff; overlap 14.9% and 12.7% | as above | tuning bench, sign-off run |
| Largest band step | 9.07% | 10% | tuning bench, sign-off run, tt |
| Start from the common-mode latched state, band 31 | oscillates at tt and ff | oscillates | tuning bench, sign-off run |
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

CI time: on this machine's 8 cores the tuning bench took 35 minutes a corner
point and the loop bench runs for about an hour a corner, one core each.
signoff runs eight of the nine bench points at once, so the ninth (the loop at
ff) starts when the first tuning point ends, and `.ci/run` is estimated at 100
to 110 minutes. The whole wall time of a clean run has not been recorded yet,
because the last clean run was still going when this was written.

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
