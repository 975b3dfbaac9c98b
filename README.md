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
block characterisation decks recorded in doc/datasheet.rst. "Blocks bench"
figures are from `signoff sim signoff/clockgen.toml blocks` at each corner on
commit db65145, and the model figures come from the loop model and the
real-number model on the parameters that run fitted. Random jitter is an estimate
from simulated sensitivities and device noise (doc/datasheet.rst, 4.5).

block characterisation decks recorded in doc/datasheet.rst. Loop bench figures
come from `signoff sim` of the loop bench alone at tt, at the commit named in
each row, and the ss and ff loop figures of 8cfaa64 no longer stand, because
the bench changed. The only model figure is the agreement row. No random jitter or phase
noise is given yet: those will be estimates from simulated sensitivities and
device noise, once the noise budget is built.

| Quantity | Result | Limit | Source and run |
|---|---|---|---|
| Settling run at N = 20, closed 8 LSB below the lock code with 100 ps, acquisition gain for 72 cycles, then tracking | accumulator 363 to 374 in 11 cycles, hunting about 9 LSB either side; 11.9 ps at most over cycles 80 to 87 after the gear shift; no cycle of 42 over 15 ps with the accumulator moving the wrong way | lock error at most 25 ps | loop bench settling run at tt, c5031c2 (behavioural ring and dividers fitted at the corner, other blocks transistors) |
| After a 40 ps reference step, tt | -51.3, -44.8, -38.3, -33.1 ... -12.0 ps; model agreement 3.84% | agreement at most 20% | same run, against model/loop.py with this bench's own fits |
| Whole transistor deck at lock code 371, 3 cycles near balance, 3 about 25 ps late, 3 about 25 ps early | 0.1, -1.9, -2.1 (near balance), 22.2, 16.5, 12.0 (late), -31.4, -26.2, -21.9 (early) ps; 0 of 8 fb periods without 20 ring cycles; no correction of the wrong sign in 5 accumulator and 6 pump corrections | none (project rows) | loop bench transistor run alone at tt, bd4d563, with the inputs of the c5031c2 run |
| Reference spur at 5 GHz, settled cycles | not measured: the transistor run's phase error moved 2.0 ps in the first cycle after closing, over 1 ps a cycle | at most -35 dBc | loop bench transistor run alone at tt, bd4d563 |
| Power at 5 GHz, analog supply (every analog block, 20 fF output load; logic not included) | not measured (taken with the spur over settled cycles) | at most 20 mW (tt) | loop bench transistor run alone at tt, bd4d563 |
| Band and lock code at 5 GHz | tt band 7, lock code 370.55 (1 GOhm node shunt held) | inside 0 to 1023 | loop bench open-loop transistor run at tt, c5031c2 |
| Fine gain Kv_fine and pump current at code 20 | 1.710 per volt of vprop and 48.0 uA at tt | about 1.8 per volt | loop bench, ring fit at tt, c5031c2 |
| Range, lowest band at code 0 to highest band at code 1023 | 1.316 to 9.099 GHz at tt, 1.134 to 8.831 GHz at ss, 1.738 to 9.781 GHz at ff | bottom at most 2.5, top at least 5.0 GHz | tuning bench, sign-off run |
| Least band overlap | 13.8% at tt, 15.4% at ss, 12.1% at ff | at least 5% | tuning bench, sign-off run |
| With every wire load doubled | top 8.955, 8.682 and 9.637 GHz; overlap 14.0%, 15.4% and 12.4% (tt, ss, ff) | as above | tuning bench, sign-off run |
| Largest band step | 9.04% at tt, 10.10% at ss (10.15% with doubled wire load), 8.06% at ff; 8.67% at ss with the present 10.5 to 168 fF band capacitors | architecture budget 10% (tt, ff and doubled wire load not rerun, listed in signoff/pending) | tuning bench, sign-off run; ss with the present capacitors: tuning bench at commit 8241861, nominal wire load |
| Start from the common-mode latched state, band 31 | oscillates at tt, ss and ff | oscillates | tuning bench, sign-off run |
| Integral path wired backwards (fb and fbb swapped at the detector) | 13 wrong-direction cycles, same phase sequence | integral_direction: none | loop bench settling run on a copy at tt, 10 cycles (an earlier design run) |
| Random jitter at 5 GHz, 12 kHz to 80 MHz | 5.50 ps at tt, of which the DAC and its bias 4.99 ps (estimate from simulated sensitivities and device noise) | at most 4 ps (listed in signoff/pending) | noise estimate of commit 5da4cef (`make noise`) |
| Closed-loop bandwidth, N = 10 to 20 (model) | 4.77 to 10.19 MHz at tt, 3.09 to 6.30 MHz at ss, 4.46 to 9.46 MHz at ff, at 3.5 ps at the detector | 1.5 to 12 MHz | loop model on the blocks bench's parameters |
| Closed-loop peaking, N = 10 to 20 (model) | at most 0.43 dB at tt, 1.27 dB at ss (N = 12), 0.39 dB at ff, at 3.5 or 1.75 ps at the detector | at most 1.5 dB | same |
| Lock from cold start, worst N (model) | 16.76 us at tt, 16.66 us at ss, 16.85 us at ff | at most 20 us | real-number model on the blocks bench's parameters |
| DAC 15 to 16 step over 20 seeds of 10 mV per device | +0.17 to +4.54 LSB at tt, +0.44 to +3.48 LSB at ss, -0.08 to +6.08 LSB at ff | at most 4 LSB (project row dac_step, listed in signoff/pending) | blocks bench |
| Random jitter at 5 GHz with the blocks bench's loop parameters | 5.10 ps at tt, of which the DAC and its bias 4.68 ps (estimate from simulated sensitivities and device noise) | at most 4 ps (listed in signoff/pending) | blocks bench, noise estimate at tt |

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
measured. The loop bench now runs one ngspice process at a time and took
29.4 CPU-minutes at tt in c5031c2 on a loaded machine, where it had taken 43
on an idle one at 01a5bbd (doc/design_notes.rst 7.21). Listing the loop bench first in signoff/clockgen.toml was tried and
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
