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
estimated wire loads). "Sign-off run" is `signoff run` inside `.ci/run` on a
clean clone of commit 8cfaa64; "block run" figures come from the first-cut
block characterisation decks recorded in doc/datasheet.rst. Model figures do
not exist yet, because the loop model is not built. No random jitter or phase
noise is given yet: those will be estimates from simulated sensitivities and
device noise, once the noise budget is built.

| Quantity | Result | Limit | Source and run |
|---|---|---|---|
| Phase error after closing with 100 ps, N = 20 | 99.9 ps at tt, about 15% less each reference cycle; at most 2.3 ps at tt, 11.7 ps at ss and 4.7 ps at ff over the last 10 cycles before the step | lock error at most 25 ps | loop bench settling runs, sign-off run (behavioural oscillator and dividers fitted at the corner, other blocks transistors) |
| After a 40 ps reference step, tt | -38.5 ps, back to 3.1 ps in 40 cycles | | same run |
| Whole transistor deck started about 10 ps from lock, 10 cycles | tt 8.8, 5.6, 3.3, 1.6 ... -0.4 ps; ss 9.2, 7.6, 6.8, 6.6 ... 9.7 ps; ff 7.8, 5.1, 2.9, 1.0 ... -5.4 ps; no fb period without 20 ring cycles and no correction of the wrong sign at any corner | none (project rows) | loop bench transistor runs, sign-off run |
| Reference spur at 5 GHz | -49.1 dBc at tt, -50.6 dBc at ss, -44.0 dBc at ff | at most -35 dBc | loop bench transistor runs, sign-off run, last five cycles |
| Power at 5 GHz (every analog block, 20 fF output load) | 2.52 mW | at most 20 mW (tt) | loop bench transistor run, sign-off run at tt |
| Band and lock code at 5 GHz | tt band 7, code 357.9; ss band 10, code 423.5; ff band 8, code 395.3 | inside 0 to 1023 | loop bench, open-loop transistor runs |
| Fine gain Kv_fine | 1.69 per volt of vprop at tt, 1.13 at ss, 2.06 at ff | about 1.8 per volt | loop bench, ring fit |
| Range, lowest band at code 0 to highest band at code 1023 | 1.316 to 9.099 GHz at tt, 1.134 to 8.831 GHz at ss, 1.738 to 9.781 GHz at ff | bottom at most 2.5, top at least 5.0 GHz | tuning bench, sign-off run |
| Least band overlap | 13.8% at tt, 15.4% at ss, 12.1% at ff | at least 5% | tuning bench, sign-off run |
| With every wire load doubled | top 8.955, 8.682 and 9.637 GHz; overlap 14.0%, 15.4% and 12.4% (tt, ss, ff) | as above | tuning bench, sign-off run |
| Largest band step | 9.04% at tt, 10.10% at ss (10.15% with doubled wire load), 8.06% at ff; 8.67% at ss with the present 10.5 to 168 fF band capacitors | architecture budget 10% (tt, ff and doubled wire load not rerun, listed in signoff/pending) | tuning bench, sign-off run; ss with the present capacitors: tuning bench at commit 8241861, nominal wire load |
| Start from the common-mode latched state, band 31 | oscillates at tt, ss and ff | oscillates | tuning bench, sign-off run |
| Integral path wired backwards (fb and fbb swapped at the detector) | 13 wrong-direction cycles, same phase sequence | integral_direction: none | loop bench settling run on a copy at tt, 10 cycles (an earlier design run) |

The sign-off run leaves its table in build/signoff/clockgen/spec/table.md.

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

CI time: `.ci/run` on a clean clone of commit 8cfaa64, with an empty HOME on
this machine's 8 cores, took 7,083 s of the 7,200 s that CI allows. The six
tuning points took about 55 minutes each with every core busy, and the loop at
ff, the ninth bench point, started only when the first of them ended and ran
for 61 minutes, 39 of them in its ten-cycle transistor run. The commit after it
starts the band search at the band that run found at each process (saving the
survey run, about 4 minutes a loop point); its wall time has not been
measured. Listing the loop bench first in signoff/clockgen.toml was tried and
changes nothing: signoff still starts the six tuning points first. Shortening the loop
bench further is the first item of work ahead.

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
