# Bias

The bias cell takes iref (50 uA into the iref pin) into two unit devices (nfet_01v8, W 1, L 0.5) in parallel, with the gate and drain of each tied to iref. The vbn line is taken from the diode through R1 (res_high_po_0p69, 20 um, 9.9 kohm), and C1 (cap_mim_m3_1, 20 x 20 um, 0.81 pF) decouples it to vss. The R1 C1 pole at 20 MHz keeps kickback from the tail drains away from the diode and filters the diode noise. The diode itself stays directly connected, so its loop has no extra pole.

| Port | Dir | Meaning |
|---|---|---|
| iref | in | 50 uA reference current |
| vbn | out | gate bias for every NMOS tail in the lane |
| vdd, vss | supply | vdd is not used inside the cell |

| Figure | tt | ss | ff |
|---|---|---|---|
| vbn (V) | 0.966 | 1.007 | 0.935 |

A unit device at vbn carries 24.4 uA at Vds 0.6 V and 23.6 uA at Vds 0.5 V (tt). Note that vbn has 10 kohm of source impedance at low frequency, so only gates may load it.
