# Sequencer (not built yet)

The sequencer navset_seq is written in SystemVerilog and runs on CLK_REF (50 MHz). It is not in the project yet, and its rows stand in signoff/pending. This page holds the rules that the RTL must follow, so that the logic bench can check them.

## Timing

All times count from the synchronised rise of EN. FOUT enters through a two-flip-flop synchroniser.

| Step | Reference cycles after EN | What happens |
|---|---|---|
| Precharge | 0 to 1250 | PD = 0, PRE = 1 |
| Settle | 1250 to 30 000 | PRE = 0, the loop acquires |
| Gate | first FOUT edge at or after 30 000, up to 79 990 | reference and loop cycles are counted, and the pair is kept at every loop edge |
| Valid | 79 995 | the last kept pair becomes CODE_REF and CODE_LOOP, and VALID rises |

CODE_LOOP saturates at 4095. OVR flags a saturated count or a gate that saw no loop edge.

## Power-down with a stopped clock

EN low must reset the sequencer asynchronously: PD = 1, PRE = 0 and VALID = 0 at once, without a CLK_REF edge. Only the release of this reset is synchronised to CLK_REF. A supervisor may drop EN and stop CLK_REF together, and a synchronous clear would then leave the analog core on (about 7 µA instead of at most 1 µA) and would later present the old code as valid. The logic bench must run this stopped-clock sequence and check that PD rises and VALID falls while CLK_REF is stopped, and that a new conversion starts when EN rises again with the clock.
