# sharing_ron, attempt 3: hv NMOS switches

The sharing T-switch's two switches were hv NMOS, 8 µm and 20 µm wide at 0.45 µm (bridge_dc on the schematic, Ron at ss_cold and node A's average current at ff_hot).

| Switch pair | Ron at ss_cold | Node A at ff_hot |
|---|---|---|
| hv NMOS 8 µm × 0.45 µm | 1.55 GΩ | 8.2 pA |
| hv NMOS 20 µm × 0.45 µm | 0.70 GΩ | 8.2 pA |

The thick oxide has no tunnelling current, so node A stays far inside 80 pA, but VDDA/2 of gate drive at ss_cold lies below the hv threshold and the switch does not turn on.
