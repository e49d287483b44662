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

@RESULTS@

## Use

Two commands do all set-up on a fresh machine (they create a Python environment in .venv
with numpy, scipy and pytest, and draw the core's GDS under build/):

    make demo     # whole sensor in both speeds: periods and trimmed readings
    make test     # unit tests, then signoff run on each configuration in signoff/

`make demo` runs the trim bench at tt on the extracted core and prints the ten periods, the
trimmed readings at 20, 37 and 60 °C and their errors. `make demo CORNER=fast` does the same
at the fast corner.

`make bench BENCH=func CORNER=slow` runs one bench at one corner while designing.
`make sweep` runs the whole sensor from 0 to 70 °C at each corner into records/sweep.csv,
and `make layout` draws the core alone.

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45, KLayout with its Python module (named by PYTHON_EXE), Magic, Netgen and the
IHP SG13G2 PDK under $PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is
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
| benches | ngspice decks, and the script that runs the whole-sensor transients for signoff |
| trim | the trim tool, a Python package with a command line (`ensign-trim`) |
| tests | unit tests; tests/cases holds the inputs that the project wrote, tests/faults the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| records | the long sweeps that make targets write, with their configuration |
| doc | design review, design notes, the layout picture |
