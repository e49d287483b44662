Design notes
============

Each entry is a design failure met while the circuits were built, with its cause and the
fix that the design now carries.

Long-channel bank switches leak most
------------------------------------

The plan made the bank switches long-channel to keep their leakage under 1% of I_S. In
SG13G2 the halo implants raise the threshold of short NMOS devices, so the zero-VGS leakage
at 0.3 V and 37 °C at tt is 3.2 pA for a 0.15/0.13 µm device but 51 pA for 0.15/5 µm and
65 pA for 0.15/1 µm (operating points of single devices, run outside signoff). The bank
switches are therefore minimum-length, and stacked where they are off during a ramp.

Self-cascode PTAT stack
-----------------------

NMOS self-cascode stages of minimum devices gave a straight-line fit of VPTAT against
absolute temperature with an intercept of 30% or more, because the short-channel and halo
effects break the weak-inversion ratio law. VPTAT is taken instead from two stacked PMOS
diodes with their bulks tied to their sources. In the present generator the straight-line
fit at tt has an intercept of about -4% of VPTAT at 37 °C (a standalone operating-point
sweep, not part of the sign-off run); a two-point trim absorbs most of it, because an
intercept acts as a 1/T term in the law.

Start-up injector gated from an analog node
-------------------------------------------

The first start-up injector was gated from the ready detector's analog node, which does not
reach VDD at the fast corner, and it leaked 2% of the loop current there (a standalone run
of an earlier cut). The injector is now a zero-VGS source (s1) feeding n1 through the
diode s2, and a sink of three loop copies (m5) takes its current over once the loop runs,
so s2 is reverse biased. The ptat bench in `signoff run` reads a leak of 0.0006% at tt and
0.0019% at fast.

False second state from the default gmin
----------------------------------------

At the slow corner the generator's operating point landed 30 mV below the end state of the
ramped transient, and the loop-gain replica could not match the cell. ngspice puts its
default gmin of 1e-12 S across every junction, which adds 0.3 to 0.9 pA per device against
a loop current of 3.5 pA. All simulations now run with gmin at 1e-15 S, and the generator
shows one operating state at every corner.

Solver stalls at the comparator trip and the bank swap
------------------------------------------------------

With second-order gear, whole-sensor transients stopped with "timestep too small" at the
comparator's trip or at the bank swap, even with ideal currents in place of the sensing
source, while no block failed alone. Raising itl4, loosening reltol or abstol, switching off
gate current and adding node capacitance did not help. First-order gear (maxord=1) with
trtol=1 passed at tt and fast, and is set for every simulation. The largest time step is
1/200 of the estimated 1x period in both speeds, because the comparator's own dynamics, and
not the ramp, set the step that the solver can survive. The supply ramp is drawn in ten
steps so that the solver cannot stride across it.

Slow ready edge, then a wrong latch state
-----------------------------------------

The ready detector's delay node charges at a few pA, so the plain inverter that followed it
sat in its transition region for milliseconds, and the solver stalled when the banks were
released. A Schmitt trigger now gives RDY one clean edge. That edge was then so sharp that the
solver crossed it in one step and settled the toggle flip-flop in its other state, which
showed as a PHI edge with no CMP edge (1.25 PHI edges per CMP edge at tt). The RDY driver is
now weak and loaded with 37 fF, so RDY rises over about 0.1 µs.

Gate tunnelling at picoampere nodes
-----------------------------------

A 4 µm² PMOS gate with 0.9 V across its oxide conducts about 43 pA in this kit, and 1 µm²
with 0.4 V about 0.4 pA (operating points at tt, 37 °C). That is comparable with the
generator's branch currents at the slow corner and with I_S (9 pA at slow, 0 °C). The
comparator's input devices are therefore kept at 1 µm², and benches bias load devices
as the real stage does.

Ready delay kicking the mirror node
-----------------------------------

The 4x start-up at tt stopped with "timestep too small" at the generator's mirror node n2
just as RDY rose, because the Schmitt trigger's input kick on the delay node sd reached n2
through the gate-drain capacitance of the delay current source. A cascode (xpc5, biased from
vb) now sits between that source and sd, and the run passes.

Slow corner not simulated through
---------------------------------

At the slow corner (ss, 0.9 V, 0 °C) whole-sensor transients stop with "timestep too
small", and ngspice names the generator's mirror node n2 (once n1c) as the trouble node.
The stops fall on the regenerative events of the run: the comparator's release from the
high output state that it powers up in (about 1.17 ms into a 1x run), the ready Schmitt
trigger (7.8 to 7.9 ms), the comparator's trips and releases (25, 78 and 87 ms), and once
the supply ramp (49 µs). Every entry below was a standalone ngspice run of the whole
sensor on the schematic, with the deck that benches/sensor.py writes, started after the
split of the core into cap_bank and toggle. The list of cases was slow 0 °C in 1x and 4x,
the same with mismatch seed 2, slow 2 °C in both speeds, tt 20, 25 and 44 °C in 1x, tt 25
and 37 °C in 4x, and fast 70 °C in both speeds.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result on the list
   * - abstol 1e-15 A, no estimator copy in the transient, counter flop on a constant
       supply, largest step 1/800 of the 1x period at ss
     - tt and fast complete. Slow 0 °C stops in both speeds (1x at 7.84 ms at n2).
   * - as above with vntol 1e-7
     - slow 0 °C 4x stops at 7.86 ms
   * - abstol 1e-14
     - tt and fast complete; every slow case stops (7.1 to 7.9 ms, one at 337 ms)
   * - abstol 1e-13
     - slow seed 2 completes in both speeds; slow seed 1 stops in both
   * - abstol 1e-13 or 1e-14 with vntol 1e-8
     - every slow case stops; tt 25 °C 4x stops at 0.4 ms
   * - reltol 1e-5, itl4 100, gmin 1e-13 or 1e-14, rshunt 1e14, KLU
     - each stops on the slow 1x case (at 1.17 or 7.8 ms)
   * - ready Schmitt with 0.5 µm devices, with its feedback removed, or with 10 fF on rb
     - first completes the slow 1x case, second stops at 66 ms, third at 1.17 ms
   * - loop current raised fourfold (degeneration device d1 four times as wide)
     - three of four slow func runs stop (49 µs, 1.7 ms, 26 ms)
   * - further attempts at 1/1280 and 1/2000 of the period (benches/sensor.py)
     - the func bench at slow still fails: 0 °C 1x stops at all three step sizes

Removing blocks one at a time (the toggle, the core, the counter flop, or the toggle's
RDY taken from a bench source) each let the slow 1x case pass the ready edge, so no single
block carries the stop. Because the stops follow the regenerative events and move with the
step sequence, the present conclusion is that the picoampere bias of the slow corner (I_S
about 9 pA, a generator loop current of 4.5 pA) leaves high-impedance nodes that the solver
cannot resolve while a fast edge elsewhere forces picosecond steps. The comparator's power-up
in the wrong output state is also a defect of its own, because its release then depends on
the bias coming up. Both wait on a rework of the comparator's output stage and the ready
detector, and the slow corner's whole-sensor rows stay open in signoff/pending.

Newton restarts at the slow corner
----------------------------------

A closer look at the stops of the slow corner points to one mechanism behind them. Every
MOS device of the kit is PSP, loaded into ngspice through OSDI, and OSDI devices take the
node voltages of the last Newton iterate as their starting point (the prev_solve of
osdiload.c, with no predictor from the accepted states), while the transient loop
(dctran.c) only shortens the step after a failed Newton solve. The shorter retry therefore
starts from the failed iterate rather than from the last accepted point. In every stop at
slow each retry down to 4.6e-17 s failed as well, which no accepted state would explain,
so the iterate that the retries start from is taken to be the one that cannot recover; the
picoampere nodes of the generator, the sensing pair and the comparator bias give Newton the
least to hold them. ngspice names the generator's node n2 in almost every stop, but the
stops moved with changes elsewhere (the ready detector, the counter's load), so that name is
no guide to the cause.

The step that starts it is the largest step (1/800 of the 1x period, 37 µs at 0 °C) taken
into the onset of a regenerative event. In the saved waves of slow 0 °C 4x the ready
Schmitt trigger's output had begun to fall (3 mV and then 10 mV in two 37 µs steps), the
truncation error did not shorten the step, and the next step failed. In one run the
counter's load flop, whose inputs did not move, changed state in the same step. The
following standalone runs of the whole sensor on the extracted core were made, each against
the cases that stop (slow 0 °C 4x with seeds 0, 2 and 5, and slow 2 °C 4x):

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Result
   * - none (the deck of benches/sensor.py)
     - slow 0 °C 4x stops at 7.869 ms, at the ready Schmitt trigger
   * - the generator's MIM capacitors without the kit's 55 mΩ series resistor
     - one run passed, the four cases of the list all stop (6.9 to 7.9 ms)
   * - the counter's load flop replaced by an inverter input
     - stops at 7.850 ms
   * - chgtol 1e-17, 1e-19
     - 1e-17 completes slow 0 °C 4x (period 188.6 ms, duty 50.09 %, 14.5 CPU-minutes);
       1e-19 stops at 7.824 ms
   * - itl4 3, 5
     - stops at the same point in time
   * - pivtol 1e-22 with pivrel 1e-6, pivrel 0.5, gmin 1e-12
     - stops at the same point or 0.01 ms later
   * - the ready Schmitt trigger replaced by three inverters
     - all four cases stop earlier (3.3 to 12.4 ms)
   * - 10 fF on the Schmitt trigger's output and an NMOS that holds the comparator's output
       low while the ramp is clamped (schematic core)
     - all four cases stop (33.8 µs, 6.86 ms, 27.6 ms and one at the ready edge)
   * - breakpoints every 1 µs from 7.70 to 8.00 ms (a bench-only PWL source)
     - the ready edge is passed and the run goes on

Short steps through each event carry the runs, but the events of a run at slow spread over
its first tens of milliseconds and move with mismatch and temperature, and a slow 4x run
already costs 5 to 15 CPU-minutes at 1/800 of the period. No change to the circuit or to
ngspice's tolerances made the list pass, so the slow corner's whole-sensor rows stay open.
A simulator that restarts a rejected step from the accepted state, or limits the Newton
update of its devices, would remove the cause.

Operating point of the sensing pair at ss
-----------------------------------------

The operating point of sense_src alone at ss and 0 °C did not converge (gmin and source
stepping failed and ngspice fell back to a transient operating point, which read 154 pA
against the 9.0 pA of a converged run) once its wire loads were removed for the layout, and
a transient of the pair alone stopped with "timestep too small" at abstol 1e-15, and one at
abstol 1e-14 aborted at tt and 0 °C after 273 ms. The time-step estimate of the whole-sensor
benches therefore comes from a 120 ms transient of the pair that starts near its end state,
at abstol 1e-13, averaged over its last 40 ms (8.97 pA at slow, 0.364 nA at tt, 7.49 nA at
fast), and the whole-sensor transients use an abstol of a thousandth of I_S.

Latch flips within one long step
--------------------------------

With reltol 5e-4 the 4x run at slow with the fourfold loop current toggled PHI back 71 µs
after a comparator trip, while CMP, CK and RDY were steady, in a single 50 µs step. No input
of the flip-flop moved, so the flip is the solver's, which landed the latch in its other
state. With trtol 7 the tt 37 °C 1x run showed a second PHI edge 5 µs after its third trip,
whose cause was not traced. The whole-sensor runs use reltol 2e-4 and trtol 3, which on
the extracted core at tt and 37 °C moved the 1x period by 0.04% and the power by 0.2% from
reltol 1e-4 and trtol 1 in half the time (57 s against 155 s, standalone runs of the same
deck). A spurious flip shows as a second PHI edge, a duty cycle far from 50% or a wrong
period, which the toggle_edges, lowv and trim rows would report.

Generator loop gain from the cell itself
----------------------------------------

The loop-gain bench used to break the loop in a hand copy of ptat_gen that had drifted from
the cell. benches/ptat.py now copies ptat_gen from the netlist that signoff supplies, moves
the gates of the ratio devices (xm2a, xm2b) to a port of their own and drives that port at
the cell's own n1 from the end of the start-up transient. The moved gates' load is put back
on the copy's n1, because the gain peaks at 45 kHz at tt and 1.1 kHz at slow and reads
0.4 dB high without it. The old bench's constant load sources also forced ngspice's
transient fallback at slow, so every bench source now ramps from 0 V with the supply. The
schematic reads -4.26, -3.94 and -4.68 dB at tt, slow and fast (signoff sim of the ptat
bench), against -3.72 and -3.43 dB from the old copy.

Generator under mismatch at slow
--------------------------------

The ptat bench on 10 fixed-seed mismatch samples at slow (signoff sim with samples, the
schematic) settles in 989 to 5006 µs, against 383 µs at the nominal point and the 500 µs of
the ptat_startup row. RDY does not rise within 12 ms in 4 samples, the loop gain runs from
-4.85 to -2.68 dB with 3 of 8 samples above -3 dB, 2 samples print no loop gain because
the copy's operating point needed the transient fallback, and in one sample the start-up
injector still carries 47% of the loop current at 12 ms. The leakage-set loop current of
4.5 pA leaves the generator with no margin against mismatch at the slow corner. It is
listed in signoff/pending until the generator's current is no longer set by a zero-VGS
device.

Self-cascode generator, withdrawn
---------------------------------

The generator's loop current was set by the zero-VGS leakage of the degeneration device d1:
1.80 nA of generator current at tt but 0.042 nA at slow, a loop current of 4.5 pA there,
and on 10 fixed-seed mismatch samples at slow the old cell settled in 989 to 5006 µs, 3 of
8 loop gains lay above -3 dB and RDY did not rise within 12 ms in 4 samples (signoff sim of
the ptat bench with samples; a rerun of the old cell reads the same, with VPTAT from 239 to
344 mV). In the design tried here the loop is degenerated by a PMOS self-cascode in the manner of Oguey and
Aebischer, and every run below is on the schematic.

The loop is a PMOS pair at a ratio of 24 (xp1 against xm2a and xm2b, bulks on VDD, so that
the pair puts UT ln 24 across xd1 without a slope factor) over a 1:1 NMOS mirror (xn1,
xn2). The degeneration is the self-cascode xd1 (0.15/245 µm) under xd2 (0.15/123 µm),
whose common gate vg is set by one loop copy (xn3) through xd2. Both devices share gate,
bulk and threshold, so the current goes as µ Cox UT² W/L with their inversion levels (about
5 at the source of xd1 and 1 in xd2) fixed by the ratios; the loop current is 256 pA at tt,
210 pA at slow and 662 pA at fast (xp1, standalone transients). Steps met on the way:

- The old VPTAT stack (q1, q2) is two PMOS diodes, and its voltage follows the size of its
  current: about 43 mV per doubling at tt and 37 °C, and at a fixed 0.7 nA it falls from
  418 to 259 mV between 0 and 70 °C (standalone operating points). It was PTAT only because
  the leakage current cancelled its threshold. In the tried design VPTAT comes from three PMOS delta-VSG
  stages (xqa against xqb on a common source, bulks on that source, fed by cascoded loop
  copies and sunk by NMOS mirror units), each adding n UT ln(26 to 32) from current and
  size ratios. The dense diodes sit at an inversion level near 0.004 and the sparse devices
  near 0.1, and the cell reads 322.2, 325.2 and 325.6 mV at ff, tt and ss at 37 °C and 1.2 V
  (operating points). An NMOS self-cascode ladder fed with ideal currents of 50 to 200 pA
  lost the saturation of its upper devices at 70 °C (standalone operating points), because
  long NMOS devices of this kit conduct about 10 nA per square at 0.1 V of VGS at tt
  (L = 2 µm).
- NMOS diodes at ff and 70 °C sit at 12 to 60 mV of VGS for 50 to 300 pA, below 4 UT, so
  no NMOS diode carries an accuracy-critical ratio: the ladder's sinks and the feed are
  saturated copies of the same mirror as xn1, whose diode error only moves the loop
  current.
- The 30 µm² gate of the self-cascode follows the supply ramp, so vg stayed near VDD and
  the loop near zero at ss with an injector into n2 alone. The injector xs1 is now gated by
  su, which xs4 (a mirror unit on n2) pulls down while xs3 (gate on vg) is weak, so xs1
  injects until vg has come down, whatever the corner; pulling vg to VSS during start-up
  instead dragged x below VSS and left the loop at 18 pA at tt. The same gating restarts
  the loop from its second, leakage-held state (vg near VDD), which a transient from that
  state at tt left for the operating point.
- The sparse devices of the ladder first had 14.6 µm² of gate, through which the start-up
  kick lifted the lower stage nodes to 0.6 to 0.8 V, and the 50 pA sinks took about 1 ms to
  bring VPTAT back; they now have 1.2 to 4.8 µm².
- VPTAT moved 1.9 %/V with the supply at tt (0.9 to 1.32 V, operating points) until the ratio
  devices got a cascode (xm2c, gate vg) and the NMOS mirror units an upper device of
  10 µm; the output stage at four times the first stage's current with a current ratio of 2
  (an earlier ratio of 0.34 amplified the mirror errors fourfold) brought it to 0.50 %/V.
- At fast the bench's comparator load, whose tail ramps with the supply, lifted VPTAT 10 %
  at the end of the ramp and held it out of 1 % for 17 to 20 µs. The output stage with short
  dense diodes and a 2 µm square xcv settles in 7.9 µs. RDY then races the supply ramp,
  because the Schmitt trigger's threshold rises with it: xcd squares of 6.3, 6.4, 6.5 and
  6.6 µm put RDY 9.2, 11.4, 13.8 and 16.1 µs after the ramp at fast (standalone copies of
  the bench's start-up deck). A zero-VGS charger xp6 beside the loop copy xp5 speeds the delay at fast only, and xcd at
  6.4 µm puts RDY 11.3 µs after the ramp at fast and 115 and 197 µs after it at tt and slow,
  each after VPTAT has settled. xk5 clears the delay while the injector runs.
- VCAS from the two diodes at a loop copy alone dropped 0.29 V at fast, against 0.46 V
  before, which would leave the sensing pair with little drain voltage. The diodes now
  carry a zero-VGS current as before (xvl) plus one mirror unit, and the drop is 389, 496
  and 400 mV at tt, slow and fast (425, 380 and 459 mV before).

signoff sim of the ptat bench on the new cell:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow, 10 samples
   * - ptat_loop_gain (dB)
     - -6.50
     - -6.00
     - -12.50
     - -6.58 to -3.74
   * - ptat_startup (µs)
     - 19.4
     - 83.9
     - 7.9
     - 68 to 198
   * - RDY after the ramp (µs)
     - 115.0
     - 196.8
     - 11.3
     - 120 to 654
   * - ptat_startup_leak (%)
     - 0.0005
     - 0.00002
     - 0.0056
     - at most 0.0001
   * - VPTAT (mV)
     - 325.2
     - 283.4
     - 363.7
     - 187 to 349
   * - generator current (nA)
     - 1.86
     - 1.39
     - 10.7
     - 0.38 to 2.14

VPTAT at tt and 1.2 V is 282.2, 325.2 and 365.5 mV at 0, 37 and 70 °C (standalone
transients), 1.190 mV/K with an intercept of -13 % of VPTAT at 37 °C and 1.3 mV of bow
(the old stack: 286.1, 322.8, 363.0 mV, -5 % and -1.8 mV); the trim takes an intercept as a
1/T term. Open: VPTAT spreads more under mismatch than before (187 to 349 mV against 239 to
344 mV), the generator current spreads from 0.38 to 2.14 nA across the samples (neither
traced to devices yet; the sink units' short devices are of minimum size), and VPTAT moves
0.50 %/V with the supply against the 0.2 %/V of the budget. The whole sensor at tt (signoff
sim of func, extracted core) reads a 1x period of 1033.1 µs, 5.13 and 5.11 %/°C in 1x and
4x. At slow the func bench still stops: the 0 °C 1x run reports "timestep too small" at
280.4 µs with ngspice naming the generator's node n1 (the pair's diode), while the supply
current climbs to 0.29 µA as the ready delay passes the Schmitt trigger's input range (the
generator alone at slow flips the Schmitt trigger between 270 and 280 µs), so the
larger loop current has not removed the stops of "Newton restarts at the slow corner". The
planted start-up fault of that design tied the injector's gate to VSS, which reads a leak of 99.5 % at
tt, while the old fault, the take-over sink's lower gate on VSS, reads 0.0005 % at tt and
0.0056 % at fast, because su holds the injector off (standalone copies of the bench's
start-up deck).

In the clean-clone CI run of this generator (commit 8496202, its bench logs read while the
run went on) every whole-sensor run at slow stopped with "timestep too small" at the new ready edge, about 0.25 ms after the supply ramp: all
10 lowv samples (2 of 10 complete with the leakage-set generator) and the model bench's
37 °C 4x run at 0.254 ms at xptat.n1, where model_agreement had been met at slow. The
generator was therefore taken back to the leakage-set design, which stays listed as
ptat_mismatch, and the self-cascode design waits on a ready edge that the solver passes at
slow.


Bank switch leakage over its budget
-----------------------------------

With every bank switch a stack of two minimum NMOS, the bank bench (cap_bank and toggle with
a real sense_src and a bench comparator, on the schematic) read the channel current of the
off switches on RAMP and on the ramping bank as 1.40% of I_S at tt and 3.42% at fast,
against the 1% budget, and 0.12% at slow in 1x; C_eff was 506.5 fF in 1x and 2019 fF in 4x
at tt. At slow the bench's 4x run stopped with "timestep too small" at 141.8 ms.

The toggle's claim that minimum-length NMOS leak least holds. Operating points of single
devices at VGS = 0 and 0.3 V across (standalone ngspice, 0.15 µm wide) give 3.19 pA at tt
for L = 0.13 µm against 15.6, 45.2 and 65.0 pA at 0.25, 0.5 and 1 µm, 157 pA at fast
against 930, 2399 and 2924 pA, and 7.4 fA at slow against 215 fA at 0.5 µm. Wider devices
leak more (4.19 pA at 0.3/0.13 µm at tt). Stacks of two and three minimum devices leak 1.40
and 0.90 pA at tt and 69.6 and 45.0 pA at fast. PMOS leak least when long (0.27 pA at
0.15/2 µm at tt, 14.9 pA at fast) but cannot pass the 0 to 0.3 V of the banks. The sensing
pair's operating point gives I_S = 0.364 nA at tt and 7.51 nA at fast; at slow it does not
converge, and the bench's transients carry 8.9 pA.

DC sweeps of one off stack against a ramp-side voltage from 0 to VPTAT (standalone) show
where the leakage goes. At fast, as a share of I_S over the middle half of the ramp, a
stack of two takes 0.85%, three 0.56% and four 0.42%. A middle node tied to the ramp's
side, as a T-switch is usually drawn, hands the lower device's whole current to the ramp
(1.74%, about that of one device, 1.79%). A middle node held high instead, with two off
devices between it and the ramp, turns the current round and all but stops it: -0.021% over
the middle half and -0.12% over the whole ramp at fast, most of it at the ramp's start,
where the two devices still see VGS = 0; a few kT/q later their gate is below their source.
Such a node must be held from a source that is high whenever the stack is off, and the
holding device must not touch the ramp when the stack is on. That suits the reset and
clamp stacks, which end on VSS, but not the steering and join stacks, whose middle nodes
carry the ramp when they are on.

The bench reads @n...[ids] of the device on the ramp's side of each stack. For the kit's PSP
devices that is the magnitude of the channel current (one device with drain and source
swapped reads 157 pA both ways at fast), so a current into the ramp counts as leakage too.

The attempts, each measured with signoff sim of the bank bench on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - 1: stacks of three, with the second middle node of the reset stacks held from the
       bank's steering line, of the hold stacks (now ending on the hold line, so that in 1x
       they park the unused units at HA less a threshold and the join sees the ramp against
       a high node) from the join line, and of the clamp from both steering lines, each
       through a diode-connected NMOS
     - leak 0.257% at tt and 0.633% at fast (the steering stacks 0.57%, each held stack
       0.02%), match 0.0012% and 0.0020%, ratio 3.987 and 3.992; at slow both speeds stop
       with "timestep too small" (1x at 102.8 ms)
   * - 2: as 1, and the steering stacks' middle nodes held in reset by an NMOS guard stack
       from the reset line, itself held from the steering line (the bench also counts the
       guard)
     - 0.113% at fast; at tt the 4x run stops at 5.08 ms, at its last swap after the three
       crossings (it printed 0.035% in 1x and 0.043% in 4x), so signoff takes no figure
   * - 3: every stack of the original made three devices, nothing held
     - 0.931% at tt, 2.267% at fast (missed)
   * - 4: as 1, with each diode replaced by a PMOS from the same line, switched by the
       complementary line, its well on the node it holds, so that the held nodes are driven
       hard
     - 0.258% at tt, 0.635% at fast, match 0.0008% and 0.0007%, ratio 3.986 and 3.991; three
       mismatch samples at fast read 0.49, 1.00 and 0.59%, because the steering stacks
       spread with their thresholds; at slow the 1x run stops at 86.3 ms
   * - 5: as 4, with stacks of four on the steering (instrumented copy of the deck, not
       signoff)
     - 0.49% at fast; the slow copy described below stops at 33.80 ms
   * - 6: as 4, with the steering stacks' second middle nodes held in reset by a PMOS from
       the bank's reset line, gated by its steering line, bulk on VDD (cap_bank gains a VDD
       port; the bench counts the PMOS too)
     - 0.036% at tt, 0.095% at fast, match 0.0006% and 0.0011%, ratio 3.992 and 3.996; three
       mismatch samples at fast read 0.13, 0.16 and 0.09%; at slow the 1x run stops at
       101.8 ms
   * - 7: as 6, with the reset and clamp nodes held by PMOS from VDD (one well), the clamp's
       by one PMOS gated by CLR, and each hold stack replaced by one PMOS from the hold line,
       gated by the join line, which parks the unused units at VDD in 1x and is far off in
       4x (source on the low hold line, gate at VDD)
     - 0.0286% at tt, 0.0756% at fast, match 0.0020% and 0.0034%, ratio 3.994 and 4.006;
       three mismatch samples at fast read 0.089, 0.078 and 0.092%, match up to 0.27%; at
       slow signoff ends the run after 30 minutes, one comparator trip into the 1x run

Attempt 7 meets the budget on the schematic. At fast the four stacks that the bench counts take 0.019%
each in 1x and 0.024% in 4x over the middle half of the ramp (the other bank's steering
stack, the clamp, the bank's reset stack and in 1x the join), and the ramping bank's own
steering PMOS 1e-14%; in 4x the hold PMOS takes the join's place and reads 1e-14%. Over the
whole ramp, from the steering line's rise to its fall, the same devices take 0.43% in 1x and
0.35% in 4x, most of it in the first quarter of the ramp and into the ramp, against 3.23%
for the two-device stacks (instrumented copies of signoff's fast deck). C_eff in 1x falls
from 506.5 to 497.0 fF at tt and from 466.3 to 447.6 fF at fast, close to the leakage share
removed. A run at fast with SPEED switched from 1x to 4x and back in the middle of the run
(a copy of the bench's fast deck) reads the same C_eff in every ramp after the first one of
each speed (447.63 and 1793.08 fF), whose figure carries the last millivolts of the previous
ramp, as the original bank's run does; the reset bank ends its half-period at 4.6 µV and the
parked units sit at 1.320 V. The held nodes draw the lower device's leakage from VDD, 5.9 pA
at tt and 0.29 nA at fast for each of the three held at a time. The held nodes also couple
VDD into the ramp at the swaps: C_eff in 1x at tt moves by -2.4%/V between 0.9 and 1.32 V
(-1.4%/V for the original bank, -2.1%/V for attempt 4; copies of the tt deck with the supply
changed), which at 5 to 6 %/°C adds about 0.2 °C/V to the line sensitivity; the steering's
held node san (sbn) should be drawn with the least diffusion.

The bank bench cannot give a slow figure for attempts 1 and 4 to 7 because of its own
estimate of the ramp time. It takes I_S from an operating point, which at ss ends in
ngspice's transient fallback (see "Operating point of the sensing pair at ss"): 0.66 pA with
the original bank and 0.19 pA with units parked high (op-only copies of the slow deck),
against the 8.9 pA of the transient. The estimated ramp is then 0.20 s and 0.70 s against 16
ms, the largest step 0.5 ms or 1.75 ms, and with 0.70 s the guard after a crossing (35 ms)
is longer than a ramp, so the second crossing is never found even where the run does not
stop. The original bank's 0.12% at slow came from a run at 1/32 of a ramp a step. Copies of
the slow deck with I_S set to 8.93 pA (about 1/400 of a ramp a step, 1x only) complete for
the original bank (0.119%) and for attempts 4 (0.028%) and 7 (0.0061%, the reset bank at 1.3
nV at the end of its reset), and stop at 33.8 ms, at the onset of the bench comparator's
second trip with no node of cap_bank moving, for attempts 1 and 5 (and for 1 at 1/200 and
1/800 of a ramp). Of the parts of attempt 1, the steering with the clamp, the reset stacks
and the parking each complete alone, while the steering, clamp and reset stacks together
stop. The slow rows stay open as before. The bench should take I_S from a short transient of
the pair, as benches/sensor.py does.

Attempt 7 is not drawn yet, so cells/cap_bank.spice and the drawn core still hold the
original bank of two-device stacks, and every signed figure, bank_leak among them, runs on
that bank. Drawing it means a VDD port on cap_bank (osc_core's ports do not change), 19
NMOS and 7 PMOS in place of 18 NMOS, and the bank bench counting the steering PMOS of the
ramping bank and the hold PMOS in 4x. The crossings below were run on the original bank.

Crossings
---------

Each block bench was run once outside CI at the crossings of the ranges (schematic; the
passives against the transistors in copies of signoff's decks with their .lib lines
edited):

.. list-table::
   :header-rows: 1

   * - Bench
     - slow
     - fast at 0.9 V
     - ss MOS with bcs R and C
     - ff MOS with wcs R and C
   * - ptat
     - -3.94 dB, settles in 383 µs, RDY at 7772 µs
     - -4.66 dB, settles at once, leak 0.0099%
     - -3.93 dB, settles in 451 µs, RDY at 6418 µs
     - -4.68 dB, settles at once
   * - cmp
     - stops with "timestep too small" at 1.593 ms
     - delay 1.13% (1x) and 0.56% (4x) of the half-period
     - 0.93% and 0.36%
     - 0.84% and 0.31%
   * - noise
     - no figure within signoff's 5 minutes
     - 0.0280 °C rms (sensing 0.0166, comparator 0.0226)
     - no figure within 600 s
     - 0.0280 °C rms
   * - bank
     - 1x completes, 4x stops at 141.8 ms
     - ratio 3.993, match 0.0006%, leak 3.42%
     - not run, because slow does not complete
     - ratio 3.993, leak 3.41%

The generator holds its rows at every crossing. The comparator and noise benches, like the
whole sensor, do not finish at the slow corner itself, and the bank leakage misses its
budget at every fast crossing. These cases stay listed in signoff/pending.

Drawn core
----------

osc_core is drawn by layout/osc_core.py in 119.2 by 84.0 µm (10,013 µm²), with the 24
capacitor units (8 active, 16 dummies) over the transistors. signoff run of
signoff/osc_core.toml gives zero DRC errors, an LVS match and 984.8 fF of extracted wiring.
The 1x plates carry 28.6 fF (CA) and 25.9 fF (CB) of routing, far above the 0.5% of C that
the plan allowed, and the core's speed ratio came out at 3.825 at tt. A Metal4 plate of
about 95 fF on each bank's 4x plates (CAX, CBX), sized from the extraction and placed under
the VSS sheet over the sensing rows, compensates it, and core_speed_ratio now reads 3.987,
4.012 and 4.004 at tt, slow and fast. The comparator's inner nodes carry 14 to 33 fF each
against the 2 fF of the schematic estimate. The core bench (benches/core.sp) keeps its
period-estimate copy of sense_src in the transient and runs at the default abstol, because
at slow the run with abstol 1e-15 and the copy switched off stopped in its first ramp and
only the run with the copy live completed; signoff notes that the bench's operating point
needs ngspice's transient fallback.

Banks unequal on the drawn core
-------------------------------

On the extracted core the model bench's core run at tt read C_eff of 544.0 fF on bank A and
539.6 fF on bank B in 1x (0.80 % apart) and 0.14 % apart in 4x, while the schematic banks
agree within 0.002 %. The RAMP clamp sat ahead of bank A's switches, so the gate lines and
plate tracks of the two switch groups ran in different places, CA's trunk was twice as
long as CB's, and the Metal4 compensation plate of CAX lay over VDD while that of CBX lay
over the sensing nodes. Because the gate lines swing the full supply at every swap, their
coupling into the bank plates counts about 3.7 times its capacitance. The clamp now follows
bank A's switches, the twin lines of both banks share their columns and lengths, and each
compensation plate sits on its own Metal3 VSS shield with its height trimmed from the
extraction (5.12 µm on CAX, 5.05 µm on CBX). A standalone run of the same core deck then
reads 544.25 and 544.27 fF in 1x and 2232.80 and 2232.85 fF in 4x, and signoff run of
signoff/osc_core.toml passes with core_speed_ratio 3.992, 4.015 and 4.008 at tt, slow and
fast. With a plate 0.01 µm taller, the planted layout fault's tt 4x run stopped with
"timestep too small" at the ready edge, which the faults check does not count as a
catch; the final plate heights clear it, and the core bench has no retry for such a stop.

Sensing current against the trim's law
--------------------------------------

The model first took I_S(T) = I_S_REF (T/T_REF)^0.5 exp(B_S (1/T_REF - 1/T)), the law of the
trim, with B_S fitted to the sensing pair at 0, 37 and 70 °C. The pair's activation is not
constant, about 4710 K from 0 to 37 °C and 5340 K from 37 to 70 °C at tt, so the model's
current was 11 to 12 % low at both ends and its curve long there, while the 37 °C row was
unaffected. The model now carries the exponent M_S as a parameter, and the bench fits B_S
and M_S exactly through the three temperatures (M_S = 18.3 with B_S = -479 K at tt); the
fit is refused only when it gives a current that falls with temperature. The trim keeps
its own two-parameter law, whose error stays within the trim_error row.

Counter load in the whole-sensor decks
--------------------------------------

OUT was loaded with a whole sg13g2_dfrbp_1 on a constant supply. In a slow-corner run its
slave latch changed state within one 2.3 ns step while CLK, D and the supply stood still,
an artefact of the restart from a failed Newton iterate (above), and its 34 devices were
about a tenth of each whole-sensor run's device evaluations. The decks now load OUT with
the flop's D stage alone (its two input devices at the cell's sizes) and 20 fF of wire. The
ratio bench at tt (signoff sim, on the core before the bank balancing) read 1010.6 and
4035.0 µs, against 1011 and 4035 µs with the whole flop in the previous CI run.

Third attempt at tt and fast
----------------------------

In the clean-clone CI run after the bank balancing, the line bench's 25 °C calibration run
at the fast corner (1.2 V, 1x) stopped with "timestep too small" at 103.5 µs, just after
the supply ramp, at both the first (1/200 of the period) and the second (1/320) step size,
so the bench gave no figure at fast, where it had read 0.35 °C/V before. The same deck
completed past the start-up at 1/512 and at 1/800 in standalone runs. tt and fast runs now
get a third attempt at 1/512, which costs nothing while the first two complete.

Runs shared between benches
---------------------------

The clean-clone CI run of commit 1af17be took 239 CPU-minutes, over the 200 that let CI
finish within 120 minutes on a 2-core machine. Most of the whole-sensor runs of one corner
were made more than once: at tt the corner's own point (37 °C, 1.2 V) in both speeds is run
by the func, ratio, power, trim, line and model benches, and the 25 and 50 °C calibration
points by trim and line, so 33 runs held 20 different decks. benches/sensor.py now keeps
each run in build/sensor_runs under a name made from its deck and the text of the cells it
includes, and a bench that needs a deck already run, or running, takes that result,
including a stop. A run ended because its own bench had given up leaves no result, and the
next bench to ask runs it. Because the figures come from the same deck, they do not change.
The power bench at tt (signoff sim after the ratio bench, extracted core) read 16.2452 nW in
6 s of wall time from the ratio bench's 1x run. A bench that waits for another's runs can
take over half an hour on a 2-core machine, so the whole-sensor benches have 100 minutes.
.ci/run on a clean clone of commit f007b0a then took 137 CPU-minutes and 1770 s of wall time
on 8 cores, with every sign-off figure equal to that of commit 1af17be.

Each transient in one bench
---------------------------

The run store above let one bench take another's result, keyed by deck text in which the
kit's models and the estimate's cell appeared only as paths, so a resize of sense_src or a
kit update could return an old current and stop time, and a stopped run was re-raised by
every later bench without running ngspice. It is removed. The whole-sensor figures now come
from two benches that run every point of a corner once between them: sensor (the corner's
own point and the point 2 °C towards 35 °C, both speeds, which give function, speed_ratio,
power, startup and toggle_edges) and trim (25 and 50 °C for calibration, 20, 37 and 60 °C
for the check, all at the corner's own supply, and 37 °C at the other four supplies, both
speeds, which give trim_error and line_sensitivity). The restart with bank A charged has a
bench of its own, so a stop there voids no locked row. lowv and model keep their own runs,
and the model's two 37 °C runs repeat two of trim's, because no bench reads another's. Each
whole-sensor bench prints ngspice_cpu_s, the CPU time of its own ngspice runs, and
runs_retried, the number of runs that needed more than one attempt.

Time step from the generator alone
----------------------------------

The benches used to set the largest step from the sensing pair's current and a VPTAT of
0.3 V scaled with absolute temperature. The generator's own VPTAT differs from that by far
more than the step's margin (314 mV at slow and 0 °C against the 264 mV of the scaling, from
the generator run of signoff sim of the sensor bench at slow, and 239 to 344 mV across
mismatch samples at slow, from the ptat bench with samples), so every run now starts with a run of
ptat_gen alone from the supply ramp (40 ms, 5 µs largest step, its estimated loads) that
gives the point's own VPTAT, VCAS and ready-edge time, and a run of the sensing pair alone
with that VCAS that gives its own I_S. The generator's run stops 4 ms after RDY rises, or
at 200 ms; a first cut stopped at 40 ms, and mismatch sample 6 at slow, whose RDY rises at
42 ms with the generator alone, then gave no estimate and its lowv runs were never made. Both are made once for each temperature and supply
of a bench and cost 1 to 15 s of CPU time together. The ready-edge time also places the breakpoint
window of the later attempts (below) and pads the stop time of a run whose ready edge comes
late. At the fast corner RDY rises during the supply ramp, so the last rise of RDY counts.

First period after the ramp
---------------------------

The first full period of OUT after the supply ramp starts from a ramp node clamped to VSS,
while every later ramp starts from the charge that RAMP shares with the fresh bank. In the
sensor bench at tt (signoff sim, extracted core, five crossings read) the first three 1x
periods at 37 °C were 1014.5, 1011.6 and 1010.9 µs, and at fast and 70 °C 44.918, 44.740
and 44.698 µs, so the first is 0.36 % and 0.49 % long and the second lies within 0.1 % of
the third; in 4x the first is 0.01 % and 0.18 % long. The rows other than startup therefore
read the second full period at tt and fast. At slow and 0 °C the first two 1x periods
were 46830 and 46818 µs and the first two 4x periods 188020 and 187890 µs (same bench at
slow), within 0.03 % and 0.07 % of each other, and in a tight-set reference run at 1/1600 of
the period the first was 1.44 % longer than the third in 1x and 0.30 % in 4x. Both lie
within the few percent that the slow period moves with the largest step (below, "Period at
slow against the largest step"), and a further period costs 47 ms of simulated time in 1x and
190 ms in 4x at slow, so the slow runs read the first period.

SPEED latch flipped at the ready edge
-------------------------------------

The restart run at slow (bank A charged to the supply and CMP high at the start, signoff sim
of the restart bench, extracted core) read 3.26 expected periods against the limit of 2,
because its first ramp after the ready edge took 98 ms where a 1x ramp takes 25 ms. The
saved waves showed bank A's SPEED latch (node la1 of the toggle) jumping from 0 to 0.49 V in
the single 54 ns step in which RDY rose and RA fell, and then regenerating to the 4x state,
so the first ramp ran with all four units joined. The latch node carried 1.5 fF while its
pass gate and its feedback changed over, and which state the solver landed in depended on
the step (standalone ngspice runs of the same deck to the first OUT edge, largest step at 1/790, 1/797, 1/800 and 1/803
of the 1x period: a correct 1x ramp, a stop at the ready edge, the flip, a correct ramp).
A 14 fF MIM capacitor on each latch node (la1, lb1) now holds it through the change-over;
with it the deck at the same four steps gave one correct 1x ramp and three stops at the
ready edge, and no flip. The latch is the only toggle node that floats during a change of
RA or RB, so no other node needs it.

Block benches at the slow corner
--------------------------------

The core, bank and comparator benches take their time step from the same estimate as the
whole-sensor benches (see "Operating point of the sensing pair at ss"): a copy of sense_src
alone is run for 120 ms from near its end state at abstol 1e-13, and its current is averaged
over the last 40 ms (8.97 pA at slow, 0.364 nA at tt, 7.49 nA at fast). The copy sits in the
same deck. A parameter holds every bench source of the circuit under test at 0 V during the
estimate, and alterparam with reset then takes the copy's sources to 0 V and brings the
bench up, so the copy carries no current in the measured transients. No bench solves an
operating point any more, because every measured transient starts from the dead supply.

A transient that stops anywhere in a deck voids the whole run, because signoff counts
"Timestep too small" in the log as an error. A deck therefore cannot retry a stopped
attempt at another step, and each bench must pass its events at the first attempt with
the step and tolerances that it is given. The probes below were standalone ngspice runs
of copies of the decks with signoff's slow header (ss, 0.9 V, 0 °C), on the schematic
unless named.

**Core bench** (signoff sim of the core bench, extracted osc_core). The deck now uses an
abstol of a thousandth of I_S, reltol 2e-4 and trtol 3, and a largest step of 1/200 of the
estimated 1x period (1/800 at the slow corner, the only corner at 0.9 V):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - corner
     - 1x period
     - 4x period
     - core_speed_ratio
   * - tt, before
     - 945.49 µs
     - 3774.7 µs
     - 3.9923 (161 CPU-s)
   * - tt
     - 944.8 µs
     - 3773.1 µs
     - 3.9935 (53 CPU-s)
   * - slow
     - 39.786 ms
     - 159.78 ms
     - 4.0159 (428 CPU-s)
   * - fast
     - 46.72 µs
     - 187.31 µs
     - 4.0092 (70 CPU-s)

Under the planted layout fault (a dummy unit on bank A) the slow 1x run stopped at
150.3 µs, at the ready edge, with ngspice naming xcore.xsense_smid, while tt and fast read
3.055 and 3.066. The ready source now has breakpoints 1 µs apart from 140 to 200 µs, and
a copy of the fault's slow 1x run with them passed the edge and read a 1x period of
57.31 ms. signoff run of signoff/osc_core.toml with the breakpoints then passed DRC, LVS
and the row at every corner, but under the fault the tt 4x run stopped at 150.24 µs, at
the ready edge (xcore.xsense_smid), and 2 of the 3 fault runs gave no value, so the fault
is not counted as caught. The core bench is therefore no longer a plain deck but a command
bench (benches/core.py) that runs the model bench's core deck on the extracted osc_core with
the schematic toggle, VPTAT at 0.3 V scaled with absolute temperature and VCAS 0.42 V below
the supply, each speed from the supply ramp and a ready edge at 150 µs, and repeats a run
that the solver stops with the next attempt of the whole-sensor benches' sequence. Its
periods come from the comparator's trips rather than PHI's falls. signoff sim of it read
core_speed_ratio 3.9909, 4.0127 and 4.0091 at tt, slow and fast (944.94 and 3771.2 µs at tt),
each run at its first attempt, in 81, 281 and 72 CPU-s.

**Bank bench** (cap_bank, toggle, sense_src and the comparator schematic biased from the
replica current). The tanh instrument is gone, so C_eff now holds the charge that a bank
takes up to the comparator's trip, offset and delay included: 515.0 fF in 1x and 2042.0 fF
in 4x at tt against 506.5 and 2019 fF with the instrument, and the ratio falls from 3.986
to 3.965, because the delay is a larger share of the 1x ramp. The leakage share is
unchanged (1.39 % at tt, 3.41 % at fast), and at fast C_eff reads 474.2 and 1880.7 fF, a
ratio of 3.966 (signoff sim of the bank bench, 71 and 65 CPU-s at tt and fast). Runs of the 1x half of the slow deck, to past the second release
of the comparator:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - supplies and tolerances
     - result
   * - sense_src and comparator on the 1 kΩ supply filter, abstol 1e-15, reltol 1e-4, trtol 1
     - stops at 18.20 ms (first release, node vdds)
   * - both on the ideal supply, same tolerances
     - stops at 18.18 ms (node isns)
   * - both on the filter, abstol a thousandth of I_S, reltol 2e-4, trtol 3
     - stops at 0.19 ms, in the supply ramp
   * - sense_src on the filter, the comparator on the ideal supply, abstol 1e-15
     - passes; the whole deck completes both speeds in 297 CPU-s

The bench keeps the last arrangement. At slow it reads C_eff of 559.0 fF in 1x and
2215.3 fF in 4x, a ratio of 3.963, a match of 0.0009 % and a leakage of 0.118 %.

**Comparator bench** (sense_src, cap_bank, toggle and the comparator, the loop of osc_core
on schematics, with the comparator on the ideal supply as in the bank bench). The delay is
read from the trip that ends each of ramps 3 to 5 after the ready edge, over the time from
the trip before it, which is the half-period of the loop. At tt it reads 0.797 % in 1x and
0.268 % in 4x against 0.796 and 0.260 % for the ramp with ideal switches. Runs of the 1x
half of the slow deck, to past the second release, abstol 1e-15, at largest steps given as a
share of the estimated ramp: 1/400 stopped at 18.19 ms (node vdds), 1/800 at 18.18 ms, and
1/397 passed. The whole slow deck at 1/397 (signoff sim of the comparator bench) then
stopped at 51.17 ms in 1x, at the third release, and at 132.4 ms in 4x, each time with
ngspice naming vdds, so the bench keeps 1/400 of the ramp (1/800 of the 1x period) and
cmp_delay has no slow figure yet. Every stop of this bench and of the bank bench named
the sensing source's filtered supply or the ramp node at a release of the comparator.

The comparator bench is now a command bench (benches/cmp.py) with the same circuit and
measures. It takes the sensing current from the whole-sensor benches' estimate deck, runs
each speed in its own deck from the supply ramp, and repeats a run that the solver stops
with the next attempt of the whole-sensor sequence. At tt the three attempts of the bench
set stopped in both speeds, in the supply ramp, at the ready edge or at a release, with
ngspice naming vdds or vcas. A standalone copy of the tt 1x run completed with trtol 1 at
reltol 1e-4 and 2e-4, and stopped with trtol 3 at either reltol, on the filtered supply
and also with sense_src on the ideal supply, with 100 pF on the filter and with 10 kΩ and
100 pF. tt and fast runs therefore get two more attempts with the tight set, at 1/201 and
1/323 of the period, which change nothing for a run that completes within the first three.
signoff sim of the bench read:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 20 16

   * - corner
     - 1x
     - 4x
     - cmp_delay
     - attempts (1x, 4x)
     - CPU time
   * - tt
     - 0.7974 %
     - 0.2685 %
     - 0.7974 %
     - 4, 4
     - 213 s
   * - slow
     - 0.9187 %
     - 0.3713 %
     - 0.9187 %
     - 2, 2
     - 345 s
   * - fast
     - 0.8685 %
     - 0.2186 %
     - 0.8685 %
     - 3, 1
     - 101 s

Under the planted fault (the comparator's bias pair at w=20u) the bench read 2.6204 % at
tt and 2.5132 % at fast, but at slow the 1x run stopped at all six attempts (at 1.49, 3.27
twice, 3.29, 36.3 and 53.2 ms, each time at node vdds), so the fault gives no slow figure
and is not yet counted as caught.

**Noise bench.** The operating point of the zero-VGS pair at slow converges only with
reltol 1e-3 (2e-4, 3e-4 and 5e-4 end in the transient fallback, with nodesets from a
transient or without), and at tt that tolerance moved the one-degree slope of the period
by 0.6 %. The bench now solves its operating points at reltol 1e-3 and takes the period's
temperature slope over 4 °C centred on the corner, which at tt reads 5.173 %/°C against
5.166 %/°C for the forward one-degree slope at reltol 1e-4. The resolution reads 0.0197,
0.0178 and 0.0279 °C rms at tt, slow and fast (signoff sim of the noise bench), with no
transient fallback at any corner.

Attempt sequence at the slow corner
-----------------------------------

Stops at the slow corner depend on the step sequence, so a run that the solver stops is
made again with another attempt (a tolerance set, a largest step and, where asked for,
breakpoints 1 µs apart over 0.5 ms across the ready edge that the generator's own run
predicts). records/slow_cases.csv (make slow-cases, extracted core, old toggle without the
latch capacitors) holds 184 single attempts over the slow case list: 0, 2 and 60 °C in both
speeds, the restart in 1x, and mismatch samples 1 to 10 at 0 °C in both speeds, each at two
nearby largest steps per setting. The tight set at 1/800 was run on the nominal cases and
samples 1 to 5 only, a cut fixed before that pass, and sample 6 gave no run (below).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 20 20

   * - setting
     - runs
     - stops
     - p
     - CPU-s, completed
     - CPU-s, stopped
   * - bench set, 1/800 and 1/804
     - 50
     - 25
     - 0.50
     - 107 (1x 68, 4x 156)
     - 27
   * - bench set, 1/400 and 1/402
     - 50
     - 23
     - 0.46
     - 92 (1x 70, 4x 116)
     - 18
   * - tight set, 1/400 and 1/402
     - 50
     - 20
     - 0.40
     - 268 (1x 213, 4x 316)
     - 57
   * - tight set, 1/800 and 1/804
     - 34
     - 15
     - 0.44
     - 300 (1x 255, 4x 362)
     - 143

70 of the 83 stops fell within 0.12 ms before the ready edge of the generator run, with
ngspice naming the generator's mirror node n2, and cost 15 to 40 CPU-s each. Six bench-set
stops fell on a comparator trip or release, and seven tight-set stops fell late in a run
(33 to 116 ms, naming the supply's branch) at 100 to 673 CPU-s. Stops cluster by case:
sample 9 in 1x stopped at 6 of 6 attempts, samples 7 and 8 in 1x at every bench-set attempt,
samples 3 and 4 in 4x at 6 of 8, and the 60 °C cases at 1 of 8. So the attempts are not
independent draws, and a sequence of either set alone leaves the hard cases open. The
breakpoint window is the lever for the ready edge: on sample 8 in 1x (latch capacitors in
place), the bench set at 1/800 stopped at 4.58 ms without it, and with it completed at 1/800
and 1/803 and stopped at 1/797 (standalone runs of the bench's deck).

The sequence at ss is therefore twelve attempts, most with the window, the bench set at
1/800 and 1/400 and their neighbours, and the tight set every third attempt for the cases
that one set stops at every step. A stop at the ready edge costs about 20 CPU-s, so a long
sequence costs little while the early attempts pass. With the p of 0.40 to 0.50 above taken
as independent, twelve attempts leave 45 p^12 at most 0.011; because of the clustering this
bound is not shown by the table, and the clean-clone run's runs_retried figures are the
evidence. The table was made before the latch capacitors and the window attempts went in,
and is to be made again after the generator's redesign, which moves the ready edge.

At tt and fast the sequence is three steps of the bench set (1/200, 1/320, 1/512 of the
period), then two of the tight set and one window, because the comparator bench stopped at
every bench-set step at tt (trtol 3) and completed with the tight set.

Period at slow against the largest step
---------------------------------------

The same table's completed runs differ in period from a tight-set run at 1/1600 (47.930 ms
in 1x and 195.723 ms in 4x at 0 °C) by -2.3 % (bench set, 1/800) and -1.4 % (tight, 1/400)
in 1x, and by -0.25 to -4.0 % in 4x. Runs of one case at the bench and tight sets with the
same divisor agree within about 0.1 %, so the scatter follows the largest step, not the
tolerances, and it is not monotonic in the step. At 60 °C it is 0.07 %. Three standalone
runs of sample 9 in 1x (bench set with the window) read 50.67, 51.08 and 51.37 ms at 1/797,
1/800 and 1/803. In the reference run the first full period is 1.44 % longer than the third
in 1x and 0.30 % in 4x, while the sensor bench at 1/800 read the first two periods within
0.07 %. A slow-corner period therefore carries a step-dependent error of a few percent,
which reaches the slow trim error (about 0.2 °C per 1 % of period) and the slow speed ratio.
Its cause was not found; the first place to look is the charge shared between RAMP and the
fresh bank at a swap, which the step decides at the swap's fast edge.

CPU time of the sign-off run
----------------------------

With every slow run complete and no run shared between benches, the benches' own ngspice
runs in the clean-clone CI run of commit 2873781, on an otherwise idle 8-core machine, took
the CPU minutes below (ngspice_cpu_s printed by each command bench; the bank, noise and ptat
decks are not counted this way and take a few minutes together). The whole run took 162
CPU-minutes and 1996 s of wall time. The same benches on a machine loaded with other
simulations (the clean-clone run of commit 099fb42, same figures) took 275 CPU-minutes,
because the CPU time of each run grows when more processes than cores share the machine.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - bench
     - tt
     - fast
     - slow
     - total
   * - trim (18 runs a corner)
     - 12.6
     - 11.6
     - 17.1
     - 41.2
   * - lowv (10 samples, 2 runs each)
     -
     -
     - 38.1
     - 38.1
   * - sensor (4 runs)
     - 3.0
     - 3.2
     - 12.0
     - 18.2
   * - model (block runs and 2 whole-sensor runs)
     - 2.3
     - 2.0
     - 6.3
     - 10.6
   * - cmp
     - 1.8
     - 1.0
     - 6.6
     - 9.5
   * - core (osc_core configuration)
     - 0.9
     - 0.8
     - 2.7
     - 4.4
   * - restart (1 run)
     - 0.8
     - 0.9
     - 1.7
     - 3.5

The whole-sensor benches take 112 of the 162 CPU-minutes, and the slow corner about 75 of
them; lowv's sample 9 spent 10.6 minutes on three attempts. The run is under the 200
CPU-minutes that let CI finish within 120 minutes on a 2-core machine only when nothing
else loads the machine. The largest levers left are the eighteen slow trim runs and the
twenty lowv runs, each of which repeats the 8 ms of supply ramp and ready edge and the first
ramp from the clamped node before its measured period.
