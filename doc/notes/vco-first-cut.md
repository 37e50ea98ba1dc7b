# VCO first cut

## Failure

The first VCO held each ring stage as a current-starved switch with its own threshold detector, a 16-unit Rv and several bias copies, 163 elements in all. In the loop it cost more CPU per cycle than the rest of the analog blocks together.

## Fix

The VCO was redrawn as a plain current-starved ring of nine stages with 50 fF cap_cmim loads (93 elements). An amplifier forces VB across four rhigh units, so the centre current is VDDA/(2·Rv) and follows 1/Rs. A degenerated pair with three rhigh units steers 0.3 of the centre current either way on top of a fixed 0.7.

## Result and what is still open

Free-running at zero control against 2/(Rs·C) of the kit (VCO alone with ideal IBV, reltol 1e-4, 30 µs, schematic), with stage loads of 6 µm squares: 0.992 at tt, 0.818 at ss_cold and 0.965 at ff_hot. The loads were then cut to 5.75 µm squares to move the centre about 9 % up, so that the slow, cold corner stays inside the steering range. At tt the steering is +24.5 % and −22.7 % for ±0.2 V (Kv 1.19 /V). The ±10 % tracking of the plan is not met at ss_cold, because the starved stages switch at a threshold that moves with the cold, slow transistors.

A second VCO drawn in parallel holds a threshold detector in every stage, so the period is 9·Cs·VDD/I whatever the threshold. Alone, it tracked 2/(Rs·C) within 0.886 to 1.079 over ss and ff, −40 and 125 °C, 1.08 and 1.32 V (reltol 1e-5, schematic), with Kv of 1.16 to 1.69 /V and 2.7 µA at tt. Its VCO and clock generator together cost about 77 CPU-seconds per loop cycle on a shared machine, which is why the plain ring is in the loop for now. The same work found three faults in the plain ring that stand in signoff/pending: its mirrors are ratioed by width, which the kit's weak-inversion lv NMOS does not follow (2.2 times more current per µm at 5 µm than at 1 µm at ss, −40 °C), the fixed-share NMOS sees the full supply in power-down, and the chopper's break-before-make gap without delay cells is likely below 1 ns.
