# Chopper clock coupling into the filter's input gates

## Failure

With the first drawn filter in the loop (extracted, commit 502334c), every near-lock run at tt started about 5 000 ppm from its final frequency and took 73 to 97 loop cycles to settle, against 25 to 65 with the schematic filter. The loop locked at 739.2 kHz at 27 °C, 0.66 % below the bridge alone on bench clocks (744.1 kHz, bridge_mismatch without mismatch). filter_offset on the extracted filter gave +1 258 µV at −40 °C, where the schematic gives +10 µV, while a static operating point of the extracted filter in either chopper phase gave −0.4 µV.

## Cause

The first routing ran the input pair's gate nets beside the chopper clock lines. The extraction held 11.1 fF from CHOP to g2 and 0.2 fF from CHOP to g1, and 13.0 fF from CHOPB to g1 and 11.1 fF from CHOPB to g2. CHOP and CHOPB switch in opposite directions, so g2's two couplings cancel while g1 takes the whole CHOPB edge, about 16 fC, at every chopper edge. The input switches pass that charge to VA or VB in step with the chopper, and the demodulator turns it into a DC offset at the input. At 0.3 µV per ppm of f·Rs·C, 1.26 mV is 4 200 ppm.
