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

At the slow corner (ss, 0.9 V, 0 °C) every whole-sensor transient still stops with
"timestep too small" at n2, near the first comparator trip (about 28 ms into a 1x run),
whether the largest step is 1/50, 1/200 or 1/800 of the 1x period. The block benches of the
generator and the comparator pass at slow on their own. The rows that need the whole sensor
at slow stay open in signoff/pending until the cause is found.

The same stop appears at tt below 37 °C, where the currents are lower. In the trim sweep at
tt the runs at 20 and 25 °C in 1x and at 25 and 37 °C in 4x stop with "timestep too small"
at the mirror node n2, while all ten runs at fast complete. A 20 fF capacitor from n2 to VDD
and other step limits (1/150 and 1/300 of the period) each cleared some of these runs but
not all, so neither is in the design.
