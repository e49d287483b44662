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

Every figure below is from .ci/run on a clean clone of commit 099fb42 (the commits after it
remove unused bench code and add documents and records): `signoff run
signoff/ensign_therm.toml` and, for core_speed_ratio, `signoff run signoff/osc_core.toml`.
The whole-sensor rows simulate the extracted osc_core (capacitance only) with the schematic
ptat_gen, toggle and out_buf. The ptat, cmp, bank and noise rows are block benches on the
schematic, the model row compares the real-number model in Icarus, its parameters from
block runs on the extracted core, with the whole sensor, and the counter rows judge its RTL
and its routed block. The slow corner is ss, 0.9 V, 0 °C and the fast corner ff, 1.32 V,
70 °C.

| row | limit | view | tt | fast | slow |
|---|---|---|---|---|---|
| function (-dlnP/dT, worse speed) | at least 2 %/°C | extracted | 5.21 | 3.90 | 5.44 |
| trim_error (20, 37, 60 °C after trim at 25 and 50 °C) | at most 1.5 °C | extracted | 0.38 | 0.26 | 0.49 |
| speed_ratio | 3.8 to 4.2 | extracted | 4.010 | 3.989 | 3.997 |
| line_sensitivity (trimmed at the corner's supply) | at most 1.5 °C/V | extracted | 0.31 | 0.18 | 0.26 |
| power (1x) | at most 30 nW | extracted | 16.27 |  |  |
| startup (first full period after the ramp) | at most 2 periods | extracted | 1.66 | 1.22 | 1.69 |
| startup_restart (bank A at VDD and CMP high at the start of the 100 µs supply ramp) | at most 2 periods | extracted | 1.66 | 1.23 | 1.71 |
| lowv_duty_1x (10 samples) | 45 to 55 % | extracted |  |  | 49.84 to 50.12, 10 of 10 |
| lowv_duty_4x (10 samples) | 45 to 55 % | extracted |  |  | 49.95 to 50.03, 10 of 10 |
| toggle_edges (PHI edges per CMP edge) | exactly 1 | extracted | 1 | 1 | 1 |
| model_agreement (37 °C, worse speed) | at most 3 % | model against extracted | 1.53 | 1.61 | 1.57 |
| core_speed_ratio (osc_core alone) | 3.8 to 4.2 | extracted | 3.991 | 4.009 | 4.013 |
| ptat_loop_gain | at most -3 dB | schematic | -4.26 | -4.68 | -3.94 |
| ptat_startup (VPTAT within 1 %) | at most 500 µs | schematic | 8.75 | 0 | 383 |
| ptat_startup_leak | at most 1 % | schematic | 0.0006 | 0.0019 | 0.0007 |
| ptat_ready_fast | at most 15 µs | schematic |  | 0 |  |
| cmp_delay (delay over half-period, loop of the schematic core) | at most 2 % | schematic | 0.80 | 0.87 | stops |
| bank_leak | at most 1 % | schematic | 1.39 | 3.41 | stops |
| bank_match | at most 0.5 % | schematic | 0.0008 | 0.0006 | stops |
| bank_ratio | 3.8 to 4.2 | schematic | 3.965 | 3.966 | stops |
| counter_bench (failures) | 0 | RTL in Icarus | 0 |  |  |
| counter_reset (unknown output bits) | 0 | RTL in Icarus | 0 |  |  |
| counter_setup_slack (slow and fast libraries, 5 % derate) | at least 0 ns | routed | 15.02 |  |  |
| counter_hold_slack | at least 0 ns | routed | 0.125 |  |  |
| counter_route (violations) | 0 | routed | 0 |  |  |
| resolution, stretch, a lower bound from .noise without VPTAT's noise | at most 0.02 °C rms | schematic | 0.0197 | 0.0279 | 0.0178 |
| trim_error_stretch | at most 1.0 °C | extracted | 0.38 | 0.26 | 0.49 |

"stops" means that every attempt of the bench's runs at that corner stopped with ngspice's
"timestep too small", so the row has no figure there. The rows read the second full period
after the supply ramp at tt and fast and the first at slow (design notes, "First period
after the ramp"); at slow a period moves by up to a few percent with the largest step
(design notes, "Period at slow against the largest step"). The resolution row takes the
.noise of the sensing current and of the comparator at its trip point, with VPTAT from a
noiseless bench source; it leaves out the generator's own noise on VPTAT, the comparator's
threshold, so it is a lower bound and not the resolution of a conversion. The 1x and 4x periods of the
whole sensor are 1011.6 and 4057.0 µs at tt (sensor bench, same run). The drawn core measures 119.2 by 84.0 µm. The
planted faults in the generator, the layout and the counter are caught; the comparator
fault moves cmp_delay from 0.80 to 2.62 % at tt but is not counted, because that row has no
slow figure.

A run that the solver stops is run again with the next attempt of a sequence of steps,
tolerance sets and breakpoint windows (design notes, "Attempt sequence at the slow
corner"). In the clean-clone run every whole-sensor run completed, 12 of them at a later
attempt. .ci/run on a clean clone of commit 2873781, with the same figures, took 1996 s of
wall time and 162 CPU-minutes on the otherwise idle 8-core design machine (make test and
its children), under the 200 CPU-minutes that let CI finish within two hours on a 2-core
machine; the run of 099fb42 took 275 CPU-minutes beside other simulations (design notes,
"CPU time of the sign-off run"). Both configurations ended
as they should (ensign_therm SIGNOFF OPEN with every miss listed, osc_core SIGNOFF PASS), and
225 unit tests passed.

Over 20 fixed-seed mismatch samples at tt in 1x the trimmed error stays within
-0.20 to +0.41 °C at 20, 37 and 60 °C (records/trim_mismatch.csv, made before the toggle's
latch capacitors). The whole-sensor sweep from 0 to 70 °C on the extracted core completes
every one of its 48 runs at tt, slow and fast (records/sweep.csv), and the model's period
curves sit beside it in doc/period_vs_temperature.png. The datasheet (doc/datasheet.rst)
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
