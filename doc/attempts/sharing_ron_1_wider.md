# sharing_ron, attempt 1: wider lv NMOS switches

The sharing T-switch's two lv NMOS were widened from 2 µm to 8 µm and 12 µm at the design's 0.3 µm length (bridge_dc on the schematic, Ron at ss_cold and node A's average current at ff_hot).

| Switch pair | Ron at ss_cold | Node A at ff_hot |
|---|---|---|
| 2 µm × 0.3 µm (the design) | 15 516 Ω | 63.9 pA |
| 8 µm × 0.3 µm | 2 424 Ω | 292.6 pA |
| 12 µm × 0.3 µm | 1 396 Ω | 451.2 pA |

Both wider pairs meet 3 kΩ but miss bridge_leakage's 80 pA, because the switches' gate tunnelling flows into node A while C is shared and grows with gate area.
