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

RESULTS_TABLE

## Use

Two commands do all set-up on a fresh machine (they create a Python environment in .venv
with numpy, scipy, matplotlib and pytest):

    make demo     # whole sensor at tt in both speeds: periods and trimmed readings
    make test     # unit tests, then signoff run on each configuration in signoff/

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
