# ensign-therm

ensign-therm is a temperature sensor IP for the IHP SG13G2 process. It is a subthreshold
relaxation oscillator whose output period encodes temperature, built for ultrasound-powered
implant motes whose rectified supply sags low. It converts from 0.9 to 1.32 V, from 0 to
70 °C, and draws a few tens of nanowatts.

A zero-VGS PMOS pseudo-resistor conducts a subthreshold current I_S that charges one of two
capacitor banks from ground to VPTAT, a voltage proportional to absolute temperature. A
comparator biased from a replica of the sensing device ends each ramp, and a toggle swaps
the banks, so OUT has a 50% duty cycle and the period

    P = 2 (C_eff VPTAT / I_S + t_d),    1/P = A T^-0.5 exp(-B/T)

A two-point trim at 25 and 50 °C fits A and B, and the temperature is solved from the
measured period. SPEED selects a 1x (0.5 pF) or 4x (2 pF) bank.

```
        VDD
         |
   +-----+------+  VPTAT     +------------- osc_core (drawn) -------------+
   | ptat_gen   |----------->|  +-----------+  ISNS   +----------------+  |
   | self-biased|  VCAS      |  | sense_src |-------->| cap_bank       |  |
   | + start-up |----------->|  |  + replica|  RAMP   | CA, CB and     |  |
   +------------+            |  +-----------+--+      | their switches |  |
         | RDY               |        ICMP    v       +----------------+  |
         |                   |  VPTAT --> comparator + Schmitt --> CMP  ^ |
         |                   +-------------------------------------|----|-+
         |                                                 CMP     v    | nine gate lines
         +------------------------------------------------------> toggle -+ (RDY, SPEED in)
                                                                    | PHI
                                                                    +--> out_buf --> OUT
```

## Results

Every figure below is from .ci/run on a clean clone: `signoff run signoff/ensign_therm.toml`
and, for core_speed_ratio, `signoff run signoff/osc_core.toml`. The whole-sensor rows
simulate the extracted osc_core (capacitance only) with the schematic ptat_gen, toggle and
out_buf. The ptat, cmp, bank and noise rows are block benches on the schematic, the model
row compares the real-number model in Icarus, its parameters from block runs on the
extracted core, with the whole sensor, and the counter rows judge its RTL and its routed
block. The slow corner is ss, 0.9 V, 0 °C and the fast corner ff, 1.32 V, 70 °C.

| row | limit | view | tt | fast | slow |
|---|---|---|---|---|---|
| function (-dlnP/dT, worse speed) | at least 2 %/°C | extracted | 5.22 | 3.87 | stops |
| trim_error (20, 37, 60 °C after trim at 25 and 50 °C) | at most 1.5 °C | extracted | 0.40 | 0.29 | stops |
| speed_ratio | 3.8 to 4.2 | extracted | 3.998 | 3.980 | stops |
| line_sensitivity | at most 1.5 °C/V | extracted | 0.33 | 0.36 | stops |
| power (1x) | at most 30 nW | extracted | 16.2 |  |  |
| startup (first full period after the ramp) | at most 2 periods | extracted | 1.66 | 1.22 | stops |
| startup_restart (bank A at VDD, CMP high) | at most 2 periods | extracted | 1.66 | 1.22 | stops |
| lowv_duty_1x, lowv_duty_4x (10 samples) | 45 to 55 % | extracted |  |  | 2 of 10 complete: 50.08 and 50.10, 48.84 and 49.96 |
| toggle_edges (PHI edges per CMP edge) | exactly 1 | extracted | 1 | 1 | stops |
| model_agreement (37 °C, worse speed) | at most 3 % | model against extracted | 1.85 | 2.45 | 1.66 |
| core_speed_ratio (osc_core alone) | 3.8 to 4.2 | extracted | 3.992 | 4.008 | 4.015 |
| ptat_loop_gain | at most -3 dB | schematic | -4.26 | -4.68 | -3.94 |
| ptat_startup (VPTAT within 1 %) | at most 500 µs | schematic | 8.75 | 0 | 383 |
| ptat_startup_leak | at most 1 % | schematic | 0.0006 | 0.0019 | 0.0007 |
| ptat_ready_fast | at most 15 µs | schematic |  | 0 |  |
| cmp_delay (delay over half-period) | at most 2 % | schematic | 0.80 | 0.99 | stops |
| bank_leak | at most 1 % | schematic | 1.40 | 3.42 | stops |
| bank_match | at most 0.5 % | schematic | 0.0006 | 0.0019 | stops |
| bank_ratio | 3.8 to 4.2 | schematic | 3.986 | 3.992 | stops |
| counter_bench (failures) | 0 | RTL in Icarus | 0 |  |  |
| counter_reset (unknown output bits) | 0 | RTL in Icarus | 0 |  |  |
| counter_setup_slack (slow and fast libraries, 5 % derate) | at least 0 ns | routed | 15.02 |  |  |
| counter_hold_slack | at least 0 ns | routed | 0.125 |  |  |
| counter_route (violations) | 0 | routed | 0 |  |  |
| resolution, stretch, an estimate from .noise | at most 0.02 °C rms | schematic | 0.0198 | 0.0280 | overruns |
| trim_error_stretch | at most 1.0 °C | extracted | 0.40 | 0.29 | stops |

"stops" means that a transient of the bench stops with ngspice's "timestep too small", so
the row has no figure at that corner (design notes, "Newton restarts at the slow corner").
At slow the model bench's whole-sensor runs at 37 °C and 2 of the 10 lowv samples complete.
The 1x and 4x periods of the whole sensor are 1014.9 µs and 4057.4 µs at tt and 44.9 µs and
178.8 µs at fast (ratio bench). The drawn core measures 119.2 by 84.0 µm, and its two banks
agree within 0.003 % (design notes, "Banks unequal on the drawn core"). The planted faults
in the generator, the layout and the counter are caught; the comparator fault moves
cmp_delay from 0.80 to 2.68 % at tt but is not counted, because that row has no slow
figure. .ci/run on a clean clone of commit f007b0a took 1770 s of wall time and 137
CPU-minutes on the 8-core design machine, with other simulations on up to three cores beside
it; both configurations ended as they should (ensign_therm SIGNOFF OPEN with every miss
listed, osc_core SIGNOFF PASS), 180 unit tests passed, and every figure equals that of the
earlier run of commit 1af17be. The whole-sensor benches of one corner share their runs
(design notes, "Runs shared between benches"), which brought CI from 239 to 137
CPU-minutes.

Over 20 fixed-seed mismatch samples at tt in 1x the trimmed error stays within
-0.20 to +0.41 °C at 20, 37 and 60 °C (records/trim_mismatch.csv). The whole-sensor sweep
from 0 to 70 °C on the extracted core completes every run at tt and fast and 12 of 16 at
slow (records/sweep.csv), and the model's period curves sit beside it in
doc/period_vs_temperature.png. The datasheet (doc/datasheet.rst)
holds the curves, the block equations with the model's values beside the transistors' and
the counter's interface. The rows that are not met are listed in signoff/pending with their
reasons.

## Use

Two commands do all set-up on a fresh machine (they create a Python environment in .venv
with numpy, scipy and pytest, and draw the core's GDS under build/):

    make demo     # whole sensor in both speeds: periods and trimmed readings
    make test     # unit tests, then signoff run on each configuration in signoff/

`make demo` runs the trim bench at tt on the extracted core: 18 whole-sensor transients (25
and 50 °C for the trim, 20, 37 and 60 °C for the check, at 1.2 V, and 37 °C at 0.9, 1.0, 1.1
and 1.32 V, each in both speeds), with a short run of the generator and of the sensing pair
alone at each temperature and supply, which sets the time step. It runs as many ngspice
processes at once as the machine has cores, one thread each, and `make demo JOBS=2` runs
two. It prints each period, the trimmed reading and its signed error at 20, 37 and 60 °C, the 37 °C reading at each supply, the worse error (err_max_c) and supply
sensitivity (line_c_per_v), runs_retried (the runs that the solver stopped at their first
attempt, which were run again with another step and tolerance set) and ngspice_cpu_s (the CPU time of its
simulations). `signoff sim` words each row "met on the schematic" because ptat_gen, toggle
and out_buf are schematics; osc_core in these runs is the extracted layout, as its closing
line says. `make demo CORNER=fast` does the same at the fast corner, and `CORNER=slow` at
the slow corner, where each run takes minutes.

The trim tool fits A and B from two calibration points and solves the temperature of
measured periods or counter codes:

    .venv/bin/ensign-trim --cal 25:1924.5e-6 --cal 50:523.08e-6 --period 1011.6e-6
    .venv/bin/ensign-trim --cal 25:1924.5e-6 --cal 50:523.08e-6 --count 10116 --clock-hz 10e6

`make bench BENCH=sensor CORNER=slow` runs one bench at one corner while designing,
`make layout` draws the core alone and `make flow` runs the conversion counter through the
stock OpenROAD flow. The long records are make targets whose results are committed under
records/ (records/README.rst):

| target | record |
|---|---|
| `make sweep` | the whole sensor from 0 to 70 °C at each corner, records/sweep.csv |
| `make model-curve` | the model's period from 0 to 70 °C in 1 °C steps at each corner, records/model_curve.csv |
| `make model-blocks` | the model's block values beside the transistors' at 0, 37 and 70 °C, records/model_blocks.csv |
| `make trim-mismatch` | the trimmed error over 20 fixed-seed mismatch samples at tt in 1x, records/trim_mismatch.csv |
| `make speed-change` | SPEED changed in either half of a period, both ways, records/speed_change.csv |
| `make resolution` | the .noise estimate of the resolution from 0 to 70 °C at tt, records/resolution.csv |
| `make plots` | the datasheet's curves from the records |

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts (FLOW_HOME),
KLayout with its Python module (named by PYTHON_EXE), Magic, Netgen and the IHP SG13G2 PDK
under $PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is
signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending,
which .ci/run prints with its wall and CPU time.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 0.9 to 1.32 V | rectified mote supply, the only supply |
| VSS | ground | 0 V | |
| SPEED | input | VDD logic | 0 selects the 1x bank (fast conversion), 1 the 4x bank |
| OUT | output | VDD logic | period P(T), 50% duty, drives the counter input and up to 20 fF of wire |

After any change of SPEED the host must discard the first two periods (or the first two
VALID counts of the conversion counter), because the bank that is ramping finishes at the
old speed.

## Layout of the project

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, and the levels osc_core and ensign_therm |
| layout | the klayout.db script that draws osc_core |
| model | ensign_therm_model, the real-number SystemVerilog period model |
| logic | therm_counter, the conversion counter in SystemVerilog |
| flow | the counter's configuration for the stock OpenROAD flow, and the script that runs it |
| benches | ngspice decks, the scripts that run the whole-sensor transients and the model for signoff, and the counter's Icarus testbenches |
| trim | the trim tool, a Python package with a command line (`ensign-trim`) |
| tests | unit tests; tests/cases holds the inputs that the project wrote, tests/faults the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| records | the long sweeps that make targets write, with their configuration |
| doc | datasheet, design review, design notes, the plots and layout pictures |
