# LNA pair core

The block `lna` is a pseudo-differential common-gate LNA. Each half has a common-gate device (M1) with its source on the input pin, a cascode (M3) with its drain on the output pin, a boost PMOS (M5) that sources a small fixed share of the CG current into the CG/cascode node X, and a poly load resistor. Capacitive cross-coupling (CCC) drives each CG gate from the opposite input, and a second capacitor (CC) couples each cascode gate to the opposite input, which gives the noise cancelling. A poly resistor from each input to VSS carries the CG current. Diode-connected replicas of the CG, cascode and boost devices are the mirror masters for the gate voltages. Until the bias block exists, the benches feed the replicas from current sources through the ports IBCG, IBCAS and IBBST.

All sizes are in `design/lna.sizes.toml`. `python3 -m misgm.netlist` renders `cells/lna.spice` from it, and `layout/lna.tcl` reads the same file.

## Ports

| port | direction | note |
|---|---|---|
| VDD | supply | 1.2 V nominal |
| VSS | ground | the only net that taps the substrate |
| RFINP, RFINN | input | at the DC level of the CG sources (about 0.11 V), so they need an external DC block |
| RFOUTP, RFOUTN | output | each drives 100 fF |
| IBCG | input | current into the CG replica (8 uA), the CG gate bias |
| IBCAS | input | current into the cascode replica (8 uA), the cascode gate bias |
| IBBST | output | current out of the boost replica (5.4 uA), the boost gate bias |

## Devices

| device | kit device | size | role |
|---|---|---|---|
| XM1P, XM1N | nfet_01v8_lvt | 40 fingers of 3 um, L = 0.15 um | CG input devices |
| XM3P, XM3N | nfet_01v8_lvt | 12 fingers of 2 um, L = 0.15 um | cascodes |
| XM5P, XM5N | pfet_01v8 | 5 fingers of 2 um, L = 0.15 um | boost sources |
| XRLP, XRLN | res_high_po_1p41 | L = 2.6 um | loads |
| XRINP, XRINN | res_high_po_2p85 | L = 2.4 um | input bias path |
| XCCCP, XCCCN | cap_mim_m3_1 | 30 x 33 um | CCC, input to opposite CG gate |
| XCCP, XCCN | cap_mim_m3_1 | 22 x 22 um | CC, input to opposite cascode gate |
| XRBGP, XRBGN, XRBCP, XRBCN | res_high_po_0p35 | L = 19.1 um | CG and cascode gate bias feeds |
| XMR1, XRR1 | nfet_01v8_lvt, res_high_po_0p35 | 1 finger of 3 um; L = 15.8 um | CG replica and its source resistor (40 times the input resistor) |
| XMR3, XRR3 | nfet_01v8_lvt, res_high_po_0p35 | 1 finger of 2 um; L = 49 um | cascode replica and its source resistor |
| XMR5 | pfet_01v8 | 1 finger of 2 um, L = 0.15 um | boost replica |

## First-cut sizing

The first cut was sized by hand calculation at the corner where each budget binds. The operating-point figures quoted below come from an ngspice `.op` of `cells/lna.spice` at tt 27 C.

Current binds at ff, low passives, 85 C. The constant-gm reference planned for the bias block gives about 1.37 times its tt current there, so the whole block may draw about 800 / 1.37 = 584 uA at tt. The replica branches take 21.4 uA, which leaves about 272 uA for each half.

Input match binds at ss with high passives. A half presents about

Re(Zin) = (1 + gds1/gm3) / (2 gm1 + gmb1 + 1/R_in)

where the factor 2 is the CCC, which drives the CG gate with the opposite input. The -10 dB window is 26 to 96 ohm, and the probes of the architecture moved Re(Zin) by about 10% over the corners, so the target is 70 ohm at tt. The input resistor is R_in = 417 ohm, a DC drop of 0.114 V, small enough to leave the CG its VDS at ss -40 C. Then 2 gm1 + gmb1 must be about 12 mS, so gm1 is about 5.7 mS and gm1/ID about 21 at 272 uA. For nfet_01v8_lvt at L = 0.15 um that is about 2.3 uA/um, so W1 = 120 um (40 fingers of 3 um). The `.op` gives gm1 = 5.69 mS, gmb1 = 0.63 mS, gds1 = 0.49 mS and gm3 = 3.95 mS, so the formula gives 78 ohm, against 69.8 ohm from `.ac`. The formula leaves out the cascode-gate coupling, which lowers Re(Zin).

Gain binds at ff with low passives and 85 C, where the load is lowest. The differential gain at low frequency is about (2 gm1 + gmb1) RL. With RL = 877 ohm at tt (from the `.op`: 0.212 V over 242 uA) that is 10.5, or 20.4 dB, against 19.9 dB from `.ac` at 0.4 GHz. RL is about 14% lower at ff with low passives and gm1 is about 15% lower at 85 C, which leaves about 17 dB, so the 14 dB row has margin.

Flatness binds at ss with high passives and 85 C, where RL is highest. The gain falls monotonically over the band, so flatness is the single output pole. The planning budget of the architecture is RL C_out under 100 ps there. With 100 fF of load and about 25 fF of cascode drain and wiring, RL = 877 ohm gives about 125 ps at ss 85 C. This is over the planning budget, and the flatness row of 2 dB is still met with about 0.4 dB of margin on the schematic. A lower RL would meet the budget but would take the gain at ff 85 C within 1 dB of its row, so RL was kept and the pole is checked by the flatness row after extraction.

The boost PMOS runs at about 3 uA/um (30 uA in 10 um), k = 0.11 of the CG current, so the cascode carries 0.89 of it. At L = 0.15 um its VSG at ss -40 C is 0.97 V, which fits 1.08 V. Longer devices (L = 0.25 um and more) need 1.12 V or more there.

NF binds at 85 C, and the first cut does not meet it (Noise).

## Headroom

The operating point at ss -40 C and 1.08 V, from an ngspice `.op` of `cells/lna.spice`:

| device | VDS (V) | VDSAT (V) |
|---|---|---|
| XM1P (CG) | 0.216 | 0.058 |
| XM3P (cascode) | 0.537 | 0.086 |
| XM5P (boost) | 0.752 | 0.104 |

Note that two bias nodes sit close to or above the supply there. The cascode gate (IBCAS) is at 1.14 V and the boost gate (IBBST) is at 0.11 V. The bench current sources are ideal, so this does not show in the figures, but the bias block must deliver these voltages. It is an open item for the bias block.
