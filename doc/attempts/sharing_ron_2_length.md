# sharing_ron, attempt 2: lv NMOS switches of other lengths

The sharing T-switch's two lv NMOS were drawn 8 µm wide at five lengths (bridge_dc on the schematic, Ron at ss_cold and node A's average current at ff_hot).

| Length | Ron at ss_cold | Node A at ff_hot | Ron × current |
|---|---|---|---|
| 0.15 µm | 9 011 Ω | 65.5 pA | 591 kΩ·pA |
| 0.2 µm | 3 941 Ω | 145.5 pA | 573 kΩ·pA |
| 0.25 µm | 2 808 Ω | 221.7 pA | 622 kΩ·pA |
| 0.4 µm | 2 231 Ω | 422.6 pA | 943 kΩ·pA |
| 0.5 µm | 2 270 Ω | 542.9 pA | 1 232 kΩ·pA |

Shorter channels lose to the reverse short-channel effect, which raises the threshold, and longer ones to gate area. Both rows together need Ron × current of at most 240 kΩ·pA (3 kΩ × 80 pA), and the best length gives 573.
