ensign-therm datasheet
======================

ensign-therm is a temperature sensor macro for IHP SG13G2. It turns the die temperature into
the period of a square wave on OUT, and a host counts that period with a reference clock and
solves the temperature after a two-point trim. It runs from the rectified supply of an
implant mote between 0.9 and 1.32 V and draws 16.2 nW at 1.2 V and 37 °C (power bench,
clean-clone CI run, extracted core).

A zero-VGS PMOS pseudo-resistor conducts a subthreshold current I_S that charges one of two
capacitor banks from VSS to VPTAT, a voltage proportional to absolute temperature. A
comparator biased from a replica of the sensing device ends each ramp and a toggle swaps the
banks, so OUT changes level once per ramp and has a 50 % duty cycle:

    P = 2 (C_eff VPTAT / I_S + t_d),        1/P = A T^-0.5 exp(-B/T)

C_eff is the charge that a bank takes per ramp over its swing and t_d the comparator's delay.
The trim fits A and B at 25 and 50 °C and solves T from a measured period.

.. code-block:: text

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

     OUT --> therm_counter (sg13g2_stdcell, CLK) --> COUNT[23:0], VALID, OVERFLOW

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 0.9 to 1.32 V
     - the only supply
   * - VSS
     - ground
     - 0 V
     -
   * - SPEED
     - input
     - VDD logic
     - 0 selects the 1x bank (0.5 pF, fast conversion), 1 the 4x bank (2 pF)
   * - OUT
     - output
     - VDD logic
     - period P(T), 50 % duty, drives the counter input and up to 20 fF of wire

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply
     - 0.9 to 1.32 V
   * - temperature
     - 0 to 70 °C
   * - corners verified
     - tt (1.2 V, 37 °C), slow (ss, wcs passives, 0.9 V, 0 °C), fast (ff, bcs passives,
       1.32 V, 70 °C)
   * - OUT load
     - the counter's input and 20 fF of wire

Results
-------

Every figure is from the clean-clone CI run of commit 099fb42 (signoff run of
signoff/ensign_therm.toml and signoff/osc_core.toml). The view says what was simulated: the
whole-sensor rows simulate the extracted core with the schematic generator, toggle and
output buffer. The slow corner is ss, 0.9 V and 0 °C, the fast corner ff, 1.32 V and 70 °C.
"stops" means that every attempt of the bench's runs stopped with ngspice's "timestep too
small" and the row has no figure there (Limitations).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt
     - fast
     - slow
   * - function (-dlnP/dT, worse speed)
     - at least 2 %/°C
     - extracted
     - 5.21
     - 3.90
     - 5.44
   * - trim_error (20, 37, 60 °C after trim at 25 and 50 °C)
     - at most 1.5 °C
     - extracted
     - 0.38
     - 0.26
     - 0.49
   * - speed_ratio
     - 3.8 to 4.2
     - extracted
     - 4.010
     - 3.989
     - 3.997
   * - line_sensitivity (trimmed at the corner's supply)
     - at most 1.5 °C/V
     - extracted
     - 0.31
     - 0.18
     - 0.26
   * - power (1x)
     - at most 30 nW
     - extracted
     - 16.27
     - 
     - 
   * - startup (first full period after the ramp)
     - at most 2 periods
     - extracted
     - 1.66
     - 1.22
     - 1.69
   * - startup_restart (bank A at VDD and CMP high at the start of the 100 µs supply ramp)
     - at most 2 periods
     - extracted
     - 1.66
     - 1.23
     - 1.71
   * - lowv_duty_1x (10 samples)
     - 45 to 55 %
     - extracted
     - 
     - 
     - 49.84 to 50.12, 10 of 10
   * - lowv_duty_4x (10 samples)
     - 45 to 55 %
     - extracted
     - 
     - 
     - 49.95 to 50.03, 10 of 10
   * - toggle_edges (PHI edges per CMP edge)
     - exactly 1
     - extracted
     - 1
     - 1
     - 1
   * - model_agreement (37 °C, worse speed)
     - at most 3 %
     - model against extracted
     - 1.53
     - 1.61
     - 1.57
   * - core_speed_ratio (osc_core alone)
     - 3.8 to 4.2
     - extracted
     - 3.991
     - 4.009
     - 4.013
   * - ptat_loop_gain
     - at most -3 dB
     - schematic
     - -4.26
     - -4.68
     - -3.94
   * - ptat_startup (VPTAT within 1 %)
     - at most 500 µs
     - schematic
     - 8.75
     - 0
     - 383
   * - ptat_startup_leak
     - at most 1 %
     - schematic
     - 0.0006
     - 0.0019
     - 0.0007
   * - ptat_ready_fast
     - at most 15 µs
     - schematic
     - 
     - 0
     - 
   * - cmp_delay (delay over half-period, loop of the schematic core)
     - at most 2 %
     - schematic
     - 0.80
     - 0.87
     - stops
   * - bank_leak
     - at most 1 %
     - schematic
     - 1.39
     - 3.41
     - stops
   * - bank_match
     - at most 0.5 %
     - schematic
     - 0.0008
     - 0.0006
     - stops
   * - bank_ratio
     - 3.8 to 4.2
     - schematic
     - 3.965
     - 3.966
     - stops
   * - counter_bench (failures)
     - 0
     - RTL in Icarus
     - 0
     - 
     - 
   * - counter_reset (unknown output bits)
     - 0
     - RTL in Icarus
     - 0
     - 
     - 
   * - counter_setup_slack (slow and fast libraries, 5 % derate)
     - at least 0 ns
     - routed
     - 15.02
     - 
     - 
   * - counter_hold_slack
     - at least 0 ns
     - routed
     - 0.125
     - 
     - 
   * - counter_route (violations)
     - 0
     - routed
     - 0
     - 
     - 
   * - resolution, stretch, a lower bound from .noise without VPTAT's noise
     - at most 0.02 °C rms
     - schematic
     - 0.0197
     - 0.0279
     - 0.0178
   * - trim_error_stretch
     - at most 1.0 °C
     - extracted
     - 0.38
     - 0.26
     - 0.49

Over 20 fixed-seed mismatch samples at tt in 1x the trimmed error stays within -0.20 to
+0.41 °C at 20, 37 and 60 °C (records/trim_mismatch.csv, extracted core, made before the
toggle's latch capacitors). The periods of the whole sensor are 1011.6 and 4057.0 µs at tt,
44.74 and 178.46 µs at fast and 46.98 and 187.8 ms at slow (sensor bench, same CI run), and the
supply current at tt in 1x is 13.56 nA. The resolution row leaves out the generator's own noise
on VPTAT, the comparator's threshold, so it is a lower bound and not the resolution of a
conversion (Limitations).

Main curves
-----------

.. image:: period_vs_temperature.png

The period against temperature in both speeds at the three corners: markers are the whole
sensor with the extracted core (records/sweep.csv, make sweep), lines the model with its
parameters from the block benches on the extracted core at each corner
(records/model_curve.csv, make model-curve). Every run of the sweep completed. The model
falls short of the transistors at 0 °C (Limitations).

.. image:: trimmed_error.png

Trimmed error at 20, 37 and 60 °C over 20 fixed-seed mismatch samples at tt in 1x, each
sample trimmed at its own 25 and 50 °C periods (records/trim_mismatch.csv, make
trim-mismatch, extracted core).

.. image:: resolution.png

Resolution of one 1x conversion against temperature at tt, an estimate from .noise of the
sensing current and of the comparator at its trip point, turned into period jitter
(records/resolution.csv, make resolution, schematic blocks). The estimate leaves out the
generator's own noise on VPTAT, so it is a lower bound and not the resolution of a
conversion.

.. image:: osc_core_layout.png

The drawn oscillator core, 119.2 by 84.0 µm: eight 0.5 pF MIM units in a common-centroid
array with a ring of dummies over the sensing pair, its replica and the comparator.

Blocks
------

Each block's equation is given with the model's value beside the transistors' at 0, 37 and
70 °C at tt (records/model_blocks.csv, make model-blocks: the generator and the sensing pair
as schematics, C_eff and t_d on the extracted core with the schematic toggle). The model
takes its parameters at 37 °C, with B_S and M_S fitted to I_S at 0, 37 and 70 °C.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 0 °C transistors
     - 0 °C model
     - 37 °C transistors
     - 37 °C model
     - 70 °C transistors
     - 70 °C model
   * - VPTAT (mV)
     - 286.2
     - 284.3
     - 322.8
     - 322.8
     - 363.0
     - 357.1
   * - I_S (pA)
     - 42.75
     - 43.72
     - 364.2
     - 364.2
     - 2024
     - 2004
   * - C_eff 1x (fF)
     - 533.2
     - 544.3
     - 544.3
     - 544.3
     - 544.6
     - 544.3
   * - C_eff 4x (fF)
     - 2154
     - 2233
     - 2233
     - 2233
     - 2239
     - 2233
   * - t_d 1x (µs)
     - 123.8
     - 130.6
     - 15.68
     - 15.68
     - 3.215
     - 2.850
   * - t_d 4x (µs)
     - 182.4
     - 190.5
     - 22.87
     - 22.87
     - 4.648
     - 4.156
   * - period of the core run, 1x (µs)
     - 7964
     - 7339
     - 1013
     - 996.1
     - 203.0
     - 199.7
   * - period of the core run, 4x (µs)
     - 31567
     - 29416
     - 4053
     - 4004
     - 816.0
     - 804.1

At 37 °C the model takes the transistors' values by construction. I_S and VPTAT follow
their laws within 2.3 % and 1.6 %. C_eff is 2.0 % (1x) and 3.5 % (4x) lower at 0 °C than
at 37 °C, which the model's constant C_eff does not follow (the cause was not traced), and
t_d follows I_S within 6 % at 0 °C and 11 % at 70 °C. The core run's period (the extracted
core with bench sources for VPTAT and VCAS) is 1.7 % longer than the model at 37 °C,
because the drawn sensing pair conducts that much less than the schematic pair from which
I_S is taken, and 8.5 % longer at 0 °C, where the errors of I_S, C_eff and VPTAT add up. The
model's agreement with the whole sensor is signed at 37 °C only (model_agreement).

**ptat_gen** is a self-biased subthreshold current loop (a pair at a current-density ratio
of 2, a PMOS mirror and a zero-VGS degeneration device) with a cascoded output branch into
a stack of subthreshold PMOS diodes at a density ratio, so that

    VPTAT(T) = VPTAT_REF T / T_REF

A start-up injector conducts only while the loop is off and is held off by a stacked device.
VCAS, about 0.42 V below VDD, biases the sensing cascode, and RDY rises once a loop copy has
charged a 54 fF delay capacitor and falls again if the supply sags. The generator's loop
gain, start-up time and injector leakage are signed rows (ptat bench).

**sense_src** is the sensing pseudo-resistor, two 200/2 µm PMOS in series with each gate on
its source side, under a cascode biased from VCAS, and a replica of the same size whose
current ICMP biases the comparator:

    I_S(T) = I_S_REF (T/T_REF)^M_S exp(B_S (1/T_REF - 1/T))

**cap_bank** holds banks A and B of four 0.5 pF MIM units each (1x is one unit, 4x all four),
their steering, reset, join and hold switches as stacked minimum NMOS, and the RAMP clamp.
C_eff is the charge that a bank takes per ramp over its swing, measured as the integral of
the sensing cascode's channel current over a ramp divided by VPTAT. RAMP's own capacitance
drops out, because it shares its charge with the fresh bank at each swap. A Metal4 plate of
about 95 fF on each bank's 4x units was sized from the extraction so that the core's speed
ratio reads 4.0. It offsets the 26 to 29 fF of routing on the 1x plates and part of the
comparator's delay, whose share of the period differs between speeds, so it is not a match
of the routing alone.

**comparator** is a PMOS-input subthreshold comparator, a gain stage and a Schmitt stage with
a current-limited input and positive feedback, every stage biased from ICMP, so that

    t_d(T) = T_D_REF I_S_REF / I_S(T)

stays a fixed share of the ramp. t_d is measured from RAMP crossing VPTAT to the CMP edge.

**toggle** is an edge-triggered flip-flop clocked by CMP, preset while RDY is low, with
break-before-make phases for the nine gate lines and SPEED latches that take a change only
while their bank is in reset. Each latch node carries a 14 fF MIM capacitor that holds it
while RA or RB changes. **out_buf** buffers PHI onto OUT.

The period of the whole sensor is then P = 2 (C_eff VPTAT / I_S + t_d).

Trim procedure
--------------

Each die is measured at two temperatures at least 5 K apart, 25 and 50 °C in the
verification, in the speed that it will use. The trim tool fits A and B of
1/P = A T^-0.5 exp(-B/T) and solves T = B / ln(A T^-0.5 P) for each measured period or
counter code (P = COUNT / f_CLK). With the tt periods of the trim bench in 1x (clean-clone
CI run, extracted core):

.. code-block:: text

    $ ensign-trim --cal 25:1.927549e-3 --cal 50:5.24361e-4 --period 1.014868e-3
    A = 3.06377371e+11
    B = 5172.24032
    period 0.001014868 s: 36.8087 C
    $ ensign-trim --cal 25:1.927549e-3 --cal 50:5.24361e-4 --count 10149
    A = 3.06377371e+11
    B = 5172.24032
    period 0.0010149 s: 36.8081 C

Calibration temperatures are in °C and periods in seconds; --clock-hz sets the counter's
reference clock (10 MHz by default). The tool rejects a missing, zero or negative period, a
code given with --overflow, calibration temperatures less than 5 K apart, a fit with B ≤ 0
and a solution outside 200 to 400 K.

Conversion counter
------------------

therm_counter (logic/therm_counter.sv) measures P in cycles of a reference clock. SENSOR
passes two synchroniser flops, and the counter arms only after it has seen SENSOR low, so a
high level at reset release is not taken for an edge. It counts CLK cycles between two rising
edges of SENSOR and latches the count with a one-cycle VALID pulse.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - reference clock, 10 MHz nominal, 20 ns constraint
   * - RST_N
     - input
     - asynchronous reset, active low; every output is 0 after reset
   * - SENSOR
     - input
     - OUT of the sensor
   * - COUNT[23:0]
     - output
     - CLK cycles in the last full period, P f_CLK within one count
   * - VALID
     - output
     - one CLK cycle high when COUNT is new
   * - OVERFLOW
     - output
     - set when the running count saturates at 2^24 - 1, armed or not (a dead sensor), and
       held with an all-ones COUNT; cleared by the next full period or a reset

The host must discard the first two VALID counts after a change of SPEED, because the bank
that is ramping finishes at the old speed (records/speed_change.csv). The longest period is
the 4x period at 0 °C on the slow corner, 188.6 ms on the extracted core before its bank
balancing (a standalone run of the whole sensor with chgtol 1e-17, design notes, "Newton
restarts at the slow corner"), or 1.886 million counts at 10 MHz. COUNT saturates at 16.78 million, a margin of 8.9 over the
longest period.

The counter goes through the kit's stock OpenROAD flow (flow/run.py) at 20 ns with the kit's
slow and fast library corners and a 5 % derate. It holds 57 flops on sg13g2_stdcell. The
worst setup slack is 15.02 ns (slow corner), the worst hold slack 0.125 ns (fast corner) and
the router leaves no violation (signoff run, flow bench). The kit's slow library is
characterised at 1.08 V, so timing at the sensor's 0.9 V is not covered by the flow.

.. image:: therm_counter_layout.png

Limitations
-----------

- At the slow corner (ss, 0.9 V) a whole-sensor run stops in ngspice at one of its
  regenerative events (mostly the ready edge) in 40 to 50 % of its attempts
  (records/slow_cases.csv, make slow-cases), because ngspice
  restarts a rejected step of the kit's OSDI devices from the failed Newton iterate (design
  notes, "Newton restarts at the slow corner"). The benches repeat a stopped run with other
  steps, tolerances and breakpoint windows, and every whole-sensor run of the clean-clone CI
  run and of the sweep completed. The slow period moves by up to a few percent with the
  largest step (design notes, "Period at slow against the largest step"). The comparator
  and bank block benches still stop at slow, where their rows have no figure.
- The generator's loop current is set by a zero-VGS device, 4.5 pA at slow and 0 °C. Over
  10 mismatch samples at slow it settled in up to 5006 µs, against 383 µs at the nominal
  point (ptat bench with samples, schematic, design notes "Generator under mismatch at
  slow"), and in one sample RDY rises 42 ms after the supply ramp.
- The off switches of the banks leak 1.39 % of I_S at tt and 3.41 % at fast (bank bench,
  clean-clone CI run, schematic cap_bank), against the 1 % budget. The leakage is inside
  every trimmed figure above.
  A bank whose off stacks of three have a middle node held at VDD read 0.029 % at tt and
  0.076 % at fast on the schematic (bank bench), but it is not drawn into the core yet.
- The resolution estimate is from .noise at the comparator's trip point and of the sensing
  current over one ramp; ngspice has no periodic noise analysis. The noise bench biases the
  comparator from a noiseless bench VPTAT, so the generator's own noise on VPTAT, which is
  the comparator's threshold and ends every ramp, is left out: the estimate is a lower bound
  and not the resolution of a conversion. Even so it misses the 0.02 °C
  stretch goal above 40 °C in 1x (records/resolution.csv, made before the bench's operating
  point converged at 0 and 10 °C, so it starts at 20 °C).
- The counter's flow is timed at the kit's library corners (1.08 V slow, 1.32 V fast), not
  at the sensor's 0.9 V.
- The model holds within 3 % at 37 °C, but at 0 °C the core's period is 7.8 % longer than the
  sum of its measured parts, so the model curve is about 8 % short there
  (records/model_blocks.csv); a current or swing that the model's equation leaves out has
  not been found yet.
- The comparator delay row is measured on the schematic comparator. On the extracted core
  the delay from RAMP crossing VPTAT to the CMP edge is 3.1 % of the half-period at tt,
  which the 4x-only compensation plates partly absorb in the speed ratio.
- After a change of SPEED the host must discard the first two counts.
- With the supply up and RDY high, a state in which the ramping bank and RAMP are above
  VPTAT while CMP is high makes no OUT edge and does not recover until RDY falls: PHI
  changes only on a rising CMP edge, and the ramping bank is reset only while it is
  inactive. The startup_restart row presets this state at the start of a supply ramp from
  0 V, where RDY low clears it before the oscillator starts.
