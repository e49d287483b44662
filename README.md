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
   +-----+------+  VPTAT        +------------------- osc_core ----------------------------+
   | ptat_gen   |-------------->|                              +------------+             |
   | self-biased|  VCAS, RDY    |  +-----------+  ISNS  +------+ pingpong   |  PHI        |
   | + start-up |-------------->|  | sense_src |------->| RAMP | CA, CB,    |-------------+--> out_buf --> OUT
   +------------+               |  |  + replica|--+     |      | toggle     |<-- SPEED    |
                                |  +-----------+  |ICMP v      +------------+             |
                                |                 |  +------------+    ^ CMP              |
                                |      VPTAT -----+->| comparator |----+                  |
                                |                    | + Schmitt  |                       |
                                |                    +------------+                       |
                                +---------------------------------------------------------+
```

## Results

Every figure below is from `signoff run signoff/ensign_therm.toml` on the schematic view
(hand-written netlists with junction areas and estimated wire loads), as run by .ci/run.
The slow corner is ss, 0.9 V, 0 °C and the fast corner ff, 1.32 V, 70 °C.

| row | limit | tt | fast | slow |
|---|---|---|---|---|
| function (-dlnP/dT, worse speed) | at least 2 %/°C | 5.18 | 3.87 | no figure |
| trim_error (20, 37, 60 °C after trim at 25 and 50 °C) | at most 1.5 °C | no figure | 0.318 | no figure |
| speed_ratio | 3.8 to 4.2 | 3.953 | 3.943 | no figure |
| line_sensitivity | at most 1.5 °C/V | no figure | 0.241 | no figure |
| power (1x) | at most 30 nW | 9.51 | | |
| startup (first full period after the ramp) | at most 2 periods | 1.64 | 1.44 | no figure |
| lowv_duty_1x and lowv_duty_4x (10 samples) | 45 to 55 % | | | no figure |
| ptat_loop_gain | at most -3 dB | -3.72 | -4.33 | -3.43 |
| ptat_startup (VPTAT within 1 %) | at most 500 µs | 8.75 | 0 | 383 |
| resolution, stretch, an estimate from .noise | at most 0.02 °C rms | 0.0186 | 0.0257 | no figure |
| startup_restart (bank A at VDD, CMP high) | at most 2 periods | 1.64 | 1.44 | no figure |
| ptat_startup_leak | at most 1 % | 0.0006 | 0.0019 | 0.0007 |
| ptat_ready_fast | at most 15 µs | | 0 | |
| cmp_delay (delay over half-period) | at most 2 % | 1.11 | 1.40 | no figure |
| toggle_edges (PHI edges per CMP edge) | exactly 1 | 1 | 1 | no figure |

The 1x period at tt is 919 µs and the 4x period 3.63 ms (func bench). The model_agreement
row and the counter's rows have no bench yet. The whole of .ci/run, unit tests and
`signoff run`, took 1396 s of wall time on the 8-core design machine.

The rows that are not met, and the parts that are not built yet, are listed in
signoff/pending with their reasons. At the slow corner every whole-sensor transient stops
with "timestep too small" in ngspice near the first comparator trip, so no whole-sensor row
has a figure there yet (design notes, "Slow corner not simulated through").


## Use

Two commands do all set-up on a fresh machine (they create a Python environment in .venv
with numpy, scipy and pytest):

    make demo     # whole sensor in both speeds: periods and trimmed readings
    make test     # unit tests, then signoff run on each configuration in signoff/

`make demo` runs the trim bench at tt. At present four of its ten runs at tt stop with
"timestep too small" (20 and 25 °C in 1x, 25 and 37 °C in 4x), so it ends with an error
there. `make demo CORNER=fast` completes and prints the ten periods, the trimmed readings at
20, 37 and 60 °C and their errors.

`make bench BENCH=func CORNER=slow` runs one bench at one corner while designing.

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45 and the IHP SG13G2 PDK under $PDK_ROOT. Only SIGNOFF PASS, the last line of
`signoff run`, is signed off. SIGNOFF OPEN means that every check that failed is listed in
signoff/pending, which .ci/run prints with its wall time.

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
| benches | ngspice decks and the sweep script that signoff runs |
| trim | the trim tool, a Python package with a command line (`ensign-trim`) |
| tests | unit tests; tests/cases holds the inputs that the project wrote |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design notes |
