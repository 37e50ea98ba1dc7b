# Filter gain bench on the extracted filter

## Failure

After the demodulator switches grew to 2 µm by 0.25 µm, filter_gain on the extracted filter printed 82.1 dB at ss_cold and −40 °C, where the schematic gives 101.0 dB (signoff run of signoff/navset_filter.toml, dev run). The sign-off command noted that the operating point converged only by ngspice's transient fallback, and the row still passed.

## Cause

Gmin and source stepping both failed on the extracted filter at that corner, and the transient fallback stopped with the outputs at 0.76 V instead of about 0.61 V (sm at 0.184 V instead of 0.214 V). The small-signal gain was then taken about a wrong operating point.

## Fix

bench/filter_gain.sp gives the operating point a .nodeset at the common mode that the CMFB sets (VOP and VON at 0.55·VDD, the load gates at 0.59·VDD). The operating point then converges directly and gives 102.3 dB at ss_cold and −40 °C (SIGNOFF PASS of signoff/navset_filter.toml, dev run, and the CI run of 83a5d96). The lowest gain, 81.95 dB at ss_cold and 125 °C, did not move. The sign-off command still passes a row whose operating point came from the transient fallback, with a note only.
