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
diodes with their bulks tied to their sources, whose geometries were swept until the
intercept fell under 1%.

Start-up injector gated from an analog node
-------------------------------------------

The first start-up injector was gated from the ready detector's analog node, which does not
reach VDD at the fast corner, and it leaked 2% of the loop current there. It is now gated from
the full-swing RDY output through two stacked 2 µm PMOS devices, and leaks 0.22% at fast.
