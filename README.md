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
estimated wire loads) unless the model is named, and each row names its run.
"Sign-off run" is `signoff run` inside `.ci/run` on a clean clone of commit
8cfaa64. Other runs are `signoff sim` of one bench at the commit named. Model
figures come from the loop model and the real-number model on the parameters
that the blocks bench fitted at each corner. Random jitter is an estimate from
simulated sensitivities and device noise, not a simulated jitter. The full
listing, with every run, is in doc/datasheet.rst.

| Quantity | Result | Limit | Source and run |
|---|---|---|---|
| Settling run at N = 20, closed 8 LSB below the lock code with 100 ps, acquisition gain for 72 cycles, then tracking | accumulator 363 to 374 in 11 cycles, hunting about 9 LSB either side; 11.9 ps at most over cycles 80 to 87 after the gear shift; no cycle of 42 over 15 ps with the accumulator moving the wrong way | lock error at most 25 ps | loop bench settling run at tt, c5031c2 (behavioural ring and dividers fitted at the corner, other blocks transistors) |
| After a 40 ps reference step | -51.3, -44.8, -38.3, -33.1 ... -12.0 ps; model agreement 3.84% | agreement at most 20% | same run, against model/loop.py with this bench's own fits |
| Whole transistor deck at lock code 371, 3 cycles near balance, 3 about 25 ps late, 3 about 25 ps early | 0.1, -1.9, -2.1 (near balance), 22.2, 16.5, 12.0 (late), -31.4, -26.2, -21.9 (early) ps; 0 of 8 fb periods without 20 ring cycles; no correction of the wrong sign in 5 accumulator and 6 pump corrections | none (project rows) | loop bench transistor run alone at tt, bd4d563, with the inputs of the c5031c2 run |
| Reference spur at 5 GHz, settled cycles | not measured, because the transistor run's phase error moved 2.0 ps in the first cycle after closing, over 1 ps a cycle | at most -35 dBc | loop bench transistor run alone at tt, bd4d563 |
| Power at 5 GHz, analog supply (every analog block, 20 fF output load, logic not included) | not measured (taken with the spur over settled cycles) | at most 20 mW (tt) | loop bench transistor run alone at tt, bd4d563 |
| Band and lock code at 5 GHz | band 7, lock code 370.55 at tt (1 GOhm node shunt held) | inside 0 to 1023 | loop bench open-loop transistor run at tt, c5031c2 |
| Fine gain Kv_fine and pump current at code 20 | 1.710 per volt of vprop and 48.0 uA at tt | about 1.8 per volt | loop bench ring fit at tt, c5031c2 |
| Range, lowest band at code 0 to highest band at code 1023 | 1.336 to 9.345 GHz at tt, 1.705 to 9.946 GHz at ff; 1.265 to 8.830 GHz at ss | bottom at most 2.5, top at least 5.0 GHz | tuning bench at tt and ff, 5e3581f; at ss with the 10.5 to 168 fF band capacitors, 8241861 |
| Least band overlap | 14.99% at tt, 15.38% at ff; 15.3% at ss | at least 5% | as above |
| With every wire load doubled | top 9.192, 8.840 and 9.790 GHz; overlap 15.15%, 14.62% and 15.60% (tt, ss, ff) | as above | tuning bench, 5e3581f (12 to 192 fF band capacitors) |
| Largest band step | 9.00% at tt, 8.18% at ff; 8.67% at ss; with doubled wire load 9.29%, 10.39% and 8.27% (tt, ss, ff) | architecture budget 10% (pending as ring_band_step until every corner is rerun) | tuning bench at tt and ff and doubled wire, 5e3581f; at ss with the 10.5 to 168 fF band capacitors, 8241861 |
| Start from the common-mode latched state, band 31 | oscillates at tt, ss and ff | oscillates | tuning bench, 5e3581f |
| Integral path wired backwards (fb and fbb swapped at the detector) | 13 wrong-direction cycles, same phase sequence | integral_direction: none | loop bench settling run on a copy at tt, 10 cycles (an earlier design run) |
| Random jitter at 5 GHz, 12 kHz to 80 MHz | 2.96 ps at tt, of which the DAC and its bias 1.86 ps (estimate from simulated sensitivities and device noise); the blocks bench gave 5.10 ps at db65145, before the 40 pF DAC gate filter | at most 4 ps | noise estimate at tt, 430bf67 (`make noise`) |
| Closed-loop bandwidth, N = 10 to 20 (model) | 4.77 to 10.19 MHz at tt, 3.09 to 6.30 MHz at ss, 4.46 to 9.46 MHz at ff, at 3.5 ps at the detector | 1.5 to 12 MHz | loop model on the blocks bench's parameters, db65145 |
| Closed-loop peaking, N = 10 to 20 (model) | at most 0.43 dB at tt, 1.27 dB at ss (N = 12), 0.39 dB at ff, at 3.5 or 1.75 ps at the detector | at most 1.5 dB | same |
| Lock from cold start, worst N (model) | 16.76 us at tt, 16.66 us at ss, 16.85 us at ff | at most 20 us | real-number model on the blocks bench's parameters, db65145 |
| Logic bench around the real-number model | no failure in any case | failures = 0 | logic bench, 9c1e69e |
| Temperature ramp -40 to 110 C and back twice with drift tracking, N = 20 (model) | 2 band steps to slower and 3 to faster bands, lock held, 22.35 ps at most at the detector | no loss of lock, within 25 ps | logic bench case temperature_ramp_n20, 9c1e69e |
| Phase disturbance of a drift-tracking band step while locked, N = 20 (model) | 20.52 ps at tt (17.76 ps to the slower band) | at most 20 ps (stretch) | blocks bench model run at tt, 97cbda7 |
| DAC 15 to 16 step over 20 seeds of 10 mV per device | +0.17 to +4.54 LSB at tt, +0.44 to +3.48 LSB at ss, -0.08 to +6.08 LSB at ff, with a 100 MOhm node shunt that reads the nominal step 0.46 LSB high | at most 4 LSB (project row dac_step, listed in signoff/pending) | blocks bench, db65145 |
| Static phase error under mismatch, worst of 20 seeds | +5.02, +6.66 and +5.02 ps (tt, ss, ff); +6.15, +8.09 and +3.84 ps with doubled wire load | at most 15 ps | detector bench, commits named in doc/datasheet.rst 4.4 |
| Output duty at divide-by-1 under mismatch, worst of 20 seeds | 46.47%, 45.16% and 47.59% (tt, ss, ff); 47.13%, 45.34% and 51.88% with doubled wire load | 47 to 53% (listed in signoff/pending) | duty bench, cd37646, 79f93ad and 9c0b6fa |

The sign-off run leaves its table in build/signoff/clockgen/spec/table.md.

## Use

The commands below are used.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves (adding one cwire capacitor to every local net), builds the logic for d_cosim and runs the loop bench at tt, about 35 minutes of CPU |
| `make test` | What `.ci/run` calls: the measurement unit tests, the logic testbenches in Icarus, the synthesis check and the whole sign-off, `signoff run signoff/clockgen.toml` |
| `make unit rtl-test synth-check` | The quick checks alone: pytest on tests/, the logic testbenches and the Yosys synthesis check |
| `make noise` | The random jitter estimate at tt and its phase noise plot |

CI time of the last clean-clone run: 3,416 s, ending SIGNOFF OPEN (`.ci/run` on a clean clone of
commit f935097, with an empty HOME on this machine's 8 cores), against 7,083 s
for commit 8cfaa64 and a target of 45 minutes (2,700 s). The tuning points now
take 6 to 11 CPU-minutes each, and the three loop points, about 31 to 33
CPU-minutes each, set the wall time because signoff starts them after the
tuning points. The per-bench table is doc/design_notes.rst 7.23, and the miss
of the 45-minute target is listed in signoff/pending (ci_time).

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45 (BSIM-CMG through OSDI), xschem, Icarus Verilog, Yosys and the
ASAP7 kit under `$PDK_ROOT`. The Python packages are pytest, numpy and
matplotlib. The loop bench runs the integral path in ngspice through d_cosim,
so `make` and `make test` need ngspice's ivlng.so and ivlng.vpi under
/usr/local/lib/ngspice, or in the folder that `NGSPICE_LIBRARY` names. Only a
run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
signoff/pending the run ends in `SIGNOFF OPEN`.

## Layout

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and the ASAP7 device symbols (symbols/) |
| spice/ | hand-written levels above the leaves |
| rtl/ | SystemVerilog logic |
| model/ | loop model, noise budget, real-number model and its parameter files (parameters/) |
| benches/ | command benches and measurements, block decks (blocks/), behavioural stand-ins that are not part of the product (behavioural/), the d_cosim wrapper of the integral path (cosim/) |
| tests/ | measurement and model tests, test inputs (cases/), logic testbenches (rtl/), planted faults (faults/) |
| signoff/ | sign-off configuration, the locked limits, the noise design runs and the pending list |
| doc/ | datasheet, design review, design notes, plots and their scripts (plots/) |
| tools/ | netlisting, d_cosim build and synthesis check scripts |
| .ci/ | the CI script |
