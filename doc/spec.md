# Colser specification

Colser is a library of upset-hardened cells and column slices for IHP SG13G2. Every signal in the hardened path is carried as a redundant pair, with the suffixes 1 and 2, and each gate that receives a pair stacks both copies in series so that it floats while the copies differ. The slices stack into three columns for a telemetry link: an 8-bit serialiser, an 8-bit deserialiser and a 7-bit PRBS source.

This document fixes the numbers that the generator, the layout report and the sign-off configuration read. The generator takes its design rules from the kit's deck through `colser/layout/rules.py`. Everything here is project policy.

## Cells

| Cell | Kind | Function |
|---|---|---|
| hzinv_1 | row cell | HZ inverter. Y1 and Y2 are the inverse of A when A1 = A2, and float when A1 and A2 differ. |
| hzlat_1 | row cell | HZ latch, transparent while GATE1 and GATE2 are high. |
| hzdff_1 | block, 11 tracks | Rising-edge flip-flop from two HZ latches. |
| hzxor2_1 | slice | Paired exclusive OR for the PRBS feedback. X1 and X2 are A xor B when A1 = A2 and B1 = B2, and float otherwise. |
| Data, clock-buffer, tap, spacer and end-cap slices | slice | Building blocks of the columns. |

The truth table of hzinv_1 is that of "Integration of Robustness in the Design of a Cell", Table 1.

| A1 | A2 | Y1 | Y2 |
|---|---|---|---|
| 0 | 0 | 1 | 1 |
| 0 | 1 | Z | Z |
| 1 | 0 | Z | Z |
| 1 | 1 | 0 | 0 |

hzlat_1 follows "Integration of Robustness in the Design of a Cell", Figure 4. Each copy has an input pass gate from D to its first storage node, open while its GATE copy is high, and a feedback pass gate from the second HZ inverter, open while it is low. Each copy makes its own complement clock. The first HZ inverter takes nq1 and nq2 and drives nq3 and nq4, the second takes nq3 and nq4 and drives nq11 and nq22, and nq11 and nq22 feed back to nq1 and nq2. Q1 and Q2 come from separate output inverters on nq3 and nq4, so Q follows D.

| Port | Direction | Function |
|---|---|---|
| D1, D2 | input | Data copies |
| GATE1, GATE2 | input | Clock copies, transparent while high |
| Q1, Q2 | output | Stored value copies |

hzdff_1 puts two such latches in series. The master (mq1 to mq22) is transparent while its clock copy is low and the slave (sq1 to sq22) while it is high, so the flip-flop takes D on the rising edge. The slave's input pass gates take mq11 and mq22, each copy makes its own complement clock (cn1, cn2), and Q1 and Q2 come from separate output inverters on sq3 and sq4.

| Port | Direction | Function |
|---|---|---|
| D1, D2 | input | Data copies |
| CLK1, CLK2 | input | Clock copies, rising edge |
| Q1, Q2 | output | Stored value copies |

Every stack of an HZ inverter puts a different input next to the output in its P and its N half, as in hzinv_1.

hzxor2_1 is paired logic in the sense of "A DMR logic for mitigating the SET induced soft errors in combinational circuits", section 2.1, with both copies of each input stacked in every path to an output. It has 48 devices, 24 for each output copy, and the copies share no net but the inputs and the supplies. Each copy first inverts all four input copies with plain inverters of its own (na11, na12, nb11 and nb12 in copy 1, na21, na22, nb21 and nb22 in copy 2). Its output stage is a complex gate of four stacks, each of four devices in series.

| Stack of X1 | Conducts while | Gates, from the rail to X1 |
|---|---|---|
| P, A low and B high | A1 = A2 = 0 and B1 = B2 = 1 | nb12, nb11, A1, A2 |
| P, A high and B low | A1 = A2 = 1 and B1 = B2 = 0 | na12, na11, B1, B2 |
| N, A and B high | A1 = A2 = B1 = B2 = 1 | B2, B1, A2, A1 |
| N, A and B low | A1 = A2 = B1 = B2 = 0 | na12, na11, nb12, nb11 |

The stacks of X2 take copy 2's inverses in the same places, with copies 1 and 2 of each input swapped. Next to X1 sit A2 and B2 in the P stacks and A1 and nb11 in the N stacks, and next to X2 the other copies, so an edge of one input copy reaches a floating output through one drain overlap at most.

Every stack holds a device for each copy of A, or for each inverse, and one for each copy of B, or for each inverse. While A1 and A2 differ, one of the two A devices of every stack has its gate at the level that turns it off, and the same holds for B, so neither the P nor the N half of either copy conducts. The first stage must be made of plain inverters. An HZ inverter keeps its last level while its inputs differ, and a stack gated by that level would go on driving the output as before the pair split. The stack that pulls X low while A and B are low needs N devices that are on only while both copies are low, and only the inverse of each copy gives that.

A hit on a node of one copy can move only that copy's output, because no node of one copy drives a gate of the other. A hit on an inverse (na11, for example) can turn off the stack that drives X1 but cannot turn on a stack of the other sense, because every stack that takes na11 also takes na12, which keeps the inverse of A2, so X1 floats at its level. A hit on an input net makes its pair differ, and both outputs then float at their levels until it recovers. The next HZ stage therefore never sees both copies wrong.

| Port | Direction | Function |
|---|---|---|
| A1, A2 | input | Input A copies |
| B1, B2 | input | Input B copies |
| X1, X2 | three-state output | A xor B copies, floating while A1 and A2 or B1 and B2 differ |

## Template

Row cells are placed on the kit's CoreSite and can stand beside the kit's own cells. Slices are blocks (`row = false`) that are only stacked into columns, because a router could place two slices above each other and short their serial stubs.

| Item | Value |
|---|---|
| Site | CoreSite |
| Site width | 0.48 um |
| Track pitch | 0.42 um |
| Row cell height | 9 tracks |
| Rail width | 0.44 um |
| NWell bottom edge | 1.75 um |
| NWell beyond the top edge | 0.39 um |
| NWell beyond the side edges | 0.24 um |
| pSD bottom edge | 1.76 um |
| pSD below the top edge | 0.18 um |
| pSD either side of the bottom edge | 0.18 um |

Every cell width is a whole number of sites. A slice is a whole number of tracks high, at least 9. The rails are centred on the bottom edge (VSS) and the top edge (VDD). A ptap1 diffusion runs under the VSS rail and an ntap1 diffusion under the VDD rail across the full width, with a contact every site.

Gates are placed at the pitches that the design rules give, for example 0.51 um across a shared contact and 0.31 um across an uncontacted diffusion. Only the outline is rounded to the site grid.

### Layer use

| Layer | Use |
|---|---|
| Metal1 | Rails, source and drain straps, gate contact pads, and straps that cross the gate band between the N and P rows |
| Metal2 | Horizontal trunks on the track grid where a via can land, signal pins, and the vertical serial stubs of slices |
| Metal3 | No shapes inside a cell. Columns add vertical tracks for CLK1, CLK2, LOAD1, LOAD2, EN1 and EN2 |

In a 9-track cell a via can land on six trunk tracks, at 0.84 um to 2.94 um. A gate shared by its N and P fingers has its contact on the third of these (1.68 um), which leaves 0.96 um of N row and 1.24 um of P row for a finger. A split gate, whose N and P fingers have different gate nets, has its N contact on the second track (1.26 um) and its P contact on the fourth (2.10 um), and its fingers take at most 0.56 um and 0.98 um. Every gate contact sits on a trunk track, and its Metal1 pad may stretch up or down its gate column to any of the six trunks. A source or drain strap reaches the trunks over its own row and the three tracks of the gate band.

### Track count

A net is routed as a chain of wires between its neighbouring pins, and it may change track at a pin whose Metal1 reaches both tracks. The generator counts the wires over every cut between two gates or contacts before it routes. Each wire may take a Metal2 trunk or a Metal1 run along a band track that both its pins reach, and a run only where no crossing strap or gate contact of another net blocks its row on the way. At every cut each wire must find a track of its own. A cell whose count or route fails at 9 tracks is drawn taller as a block (`row = false`) at the least height where both pass.

hzlat_1 passes at 9 tracks and is a row cell. hzdff_1 is such a block. At 9 tracks 145 of the 3000 orders that the generator counts pass the count and none of the 60 routed routes, at 10 tracks 699 pass and none of 60 routes, and at 11 tracks (4.62 um) 12 of 48 routed orders route, so hzdff_1 is drawn there. `python -m colser.generate hzdff_1` records these figures under `search` in the cell's layout report, and the unit tests compare this paragraph with that report.

### Pins

Signal pins of row cells are Metal2 trunks or short Metal2 stubs, labelled with the port name. VDD and VSS are the Metal1 rails.

Slices carry SI1, SI2, SO1 and SO2 on Metal2 at two fixed x positions, reaching the top or bottom edge. Variant a has SI on the bottom edge and SO on the top edge and is placed N. Variant b has SI on the top edge and SO on the bottom edge and is placed FS. The clock-buffer, tap and spacer slices carry SI and SO straight through on both edges. Control pins are Metal2 pads under the six Metal3 track positions.

### Slice width

All slices share one width W, a multiple of 0.48 um. W is not fixed yet. It will be fixed in this section before hzxor2_1 is drawn, from the generator's width estimate of the widest data slice, and the spaced-node table below must hold for every data slice at that width.

## Redundant nodes

Nodes whose joint disturbance could upset a cell are drawn apart. Each row of the table below names two nodes, the diffusion of each that a strike drives (N or P, or both), the stored state in which the pair flips the cell and the least charge that flips it. The least edge-to-edge distance between exactly those diffusions must be at least the distance below. The layout report measures every row on the written GDS and fails below it.

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

The hzlat_1 rows are every combination that flips the latch in the two-node strike study of its schematic at tt (see Upset testing), as committed in `doc/upset2/hzlat_1_tt.csv`, and are written from that file by `python -m colser.upset2 hzlat_1 --table doc/upset2/hzlat_1_tt.csv`. A node driven as "none" has no source or drain diffusion in the cell, so its row cannot be measured in the cell and binds the cells that drive that node in a block. The hzinv_1 row keeps the two outputs apart between all their diffusions. A cell that the table does not list keeps each pair of its generator input apart between all their diffusions. The report also records, with no limit, the least distance between any copy-1 and any copy-2 diffusion of different stages.

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzinv_1 | Y1 | N, P | Y2 | N, P | any | | The two outputs of one stage |
| hzlat_1 | nq1 | N | nq3 | P | stored1 | 12.89 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | N | nq4 | P | stored1 | 12.89 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | P | nq4 | N | stored0 | 12.98 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | P | nq3 | N | stored0 | 12.98 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | N | nq4 | P | stored1 | 12.98 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | N | nq3 | P | stored1 | 12.98 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | P | nq3 | N | stored0 | 13.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | P | nq4 | N | stored0 | 13.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | N | pb1 | P | stored1 | 13.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | N | pa1 | P | stored1 | 13.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | P | na1 | N | stored0 | 13.52 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | P | nb1 | N | stored0 | 13.52 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | P | nq4 | N | stored0 | 14.17 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq22 | P | nq3 | N | stored0 | 14.17 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | P | nq3 | N | stored0 | 14.36 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq22 | P | nq4 | N | stored0 | 14.36 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq3 | N | pd1 | P | stored0 | 14.66 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq4 | N | pc1 | P | stored0 | 14.66 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | N | nq3 | P | stored1 | 14.76 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq22 | N | nq4 | P | stored1 | 14.76 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | N | nq4 | P | stored1 | 14.86 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq22 | N | nq3 | P | stored1 | 14.86 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | P | na1 | N | stored0 | 15.47 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq22 | P | nb1 | N | stored0 | 15.47 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq3 | P | nc1 | N | stored1 | 15.57 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq4 | P | nd1 | N | stored1 | 15.57 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | N | pb1 | P | stored1 | 15.68 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq22 | N | pa1 | P | stored1 | 15.68 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | N | nq2 | N | stored1 | 20.81 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | P | nq2 | P | stored0 | 23.98 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq3 | N | nq4 | N | stored0 | 27.63 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | N | nq22 | N | stored1 | 29.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | N | nq22 | N | stored1 | 29.36 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | N | nq11 | N | stored1 | 29.36 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq3 | P | nq4 | P | stored1 | 32.93 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | P | nq22 | P | stored0 | 35.23 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | P | nq22 | P | stored0 | 35.23 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | P | nq11 | P | stored0 | 35.23 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | na1 | N | stored0 | 35.47 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nb1 | N | stored0 | 35.47 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nq3 | N | stored0 | 35.95 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nq4 | N | stored0 | 35.95 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nq4 | N | stored0 | 37.43 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nq3 | N | stored0 | 37.43 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nq2 | P | stored0 | 38.72 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nq1 | P | stored0 | 38.72 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nq22 | P | stored0 | 39.24 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nq11 | P | stored0 | 39.24 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nq4 | P | stored1 | 44.91 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nq3 | P | stored1 | 44.91 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | gn2 | N | stored0 | 46.14 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | pb1 | P | stored1 | 47.40 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | pa1 | P | stored1 | 47.40 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | nq3 | N | stored0 | 52.45 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nq4 | N | stored0 | 52.45 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | na1 | N | stored0 | 53.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nb1 | N | stored0 | 53.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | nq22 | P | stored0 | 53.52 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nq11 | P | stored0 | 53.52 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | nq2 | P | stored0 | 53.88 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nq1 | P | stored0 | 53.88 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | GATE2 | none | stored0 | 56.11 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | gn2 | N | stored0 | 56.11 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | gn1 | N | stored0 | 56.11 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | nq2 | N | stored1 | 56.87 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | nq22 | N | stored1 | 56.87 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nq1 | N | stored1 | 56.87 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nq11 | N | stored1 | 56.87 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | nq4 | N | stored0 | 57.64 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nq3 | N | stored0 | 57.64 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | nq4 | P | stored1 | 57.64 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nq3 | P | stored1 | 57.64 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | pb1 | P | stored1 | 58.03 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | pa1 | P | stored1 | 58.03 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | GATE2 | none | stored1 | 59.22 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nq22 | N | stored1 | 72.99 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nq3 | P | stored1 | 72.99 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nq11 | N | stored1 | 72.99 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nq4 | P | stored1 | 72.99 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nq2 | N | stored1 | 74.49 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nq1 | N | stored1 | 74.49 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | gn2 | N | stored1 | 85.82 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | gn1 | N | stored1 | 85.82 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nb1 | N | stored0 | 86.40 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | na1 | N | stored0 | 86.40 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | pa1 | P | nc1 | N | stored1 | 91.19 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | pb1 | P | nd1 | N | stored1 | 91.19 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | na1 | N | pd1 | P | stored0 | 94.32 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nb1 | N | pc1 | P | stored0 | 94.32 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | na1 | N | pc1 | P | stored0 | 98.88 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nb1 | N | pd1 | P | stored0 | 98.88 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | N | pa1 | P | stored1 | 98.88 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq22 | N | pb1 | P | stored1 | 98.88 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nc1 | N | nd1 | N | stored1 | 102.27 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | N | pa1 | P | stored1 | 103.66 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | N | pb1 | P | stored1 | 103.66 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq3 | N | pc1 | P | stored0 | 109.41 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq4 | N | pd1 | P | stored0 | 109.41 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | pa1 | P | nd1 | N | stored1 | 113.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | pb1 | P | nc1 | N | stored1 | 113.16 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | na1 | N | nb1 | N | stored0 | 113.93 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq11 | P | nb1 | N | stored0 | 119.44 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq22 | P | na1 | N | stored0 | 119.44 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | gn2 | N | stored1 | 123.54 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq1 | P | nb1 | N | stored0 | 126.92 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq2 | P | na1 | N | stored0 | 126.92 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq3 | P | nd1 | N | stored1 | 135.77 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | nq4 | P | nc1 | N | stored1 | 135.77 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | pa1 | P | stored1 | 146.23 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | pb1 | P | stored1 | 146.23 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | pc1 | P | pd1 | P | stored0 | 237.67 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | pa1 | P | pb1 | P | stored1 | 281.33 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE1 | none | nd1 | N | stored1 | 309.20 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | GATE2 | none | nc1 | N | stored1 | 309.20 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn1 | N | nd1 | N | stored1 | 632.09 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzlat_1 | gn2 | N | nc1 | N | stored1 | 632.09 fC | 1000 fC flips nq1/nq2, nq3/nq4 and nq11/nq22 and the outputs |
| hzdff_1 | sq1 | P | sq4 | N | stored0_clklow | 12.63 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | P | sq3 | N | stored0_clklow | 12.63 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | P | sq3 | N | stored0_clklow | 12.81 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | P | sq4 | N | stored0_clklow | 12.81 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | N | sq3 | P | stored1_clklow | 12.89 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | N | sq4 | P | stored1_clklow | 12.89 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | N | sq4 | P | stored1_clklow | 12.98 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | N | sq3 | P | stored1_clklow | 12.98 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | N | spb1 | P | stored1_clklow | 13.16 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | N | spa1 | P | stored1_clklow | 13.16 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | P | sna1 | N | stored0_clklow | 13.34 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | P | snb1 | N | stored0_clklow | 13.34 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | P | sq4 | N | stored0_clklow | 13.89 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq22 | P | sq3 | N | stored0_clklow | 13.89 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | P | sq3 | N | stored0_clklow | 14.07 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq22 | P | sq4 | N | stored0_clklow | 14.07 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq3 | N | spd1 | P | stored0_clklow | 14.36 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq4 | N | spc1 | P | stored0_clklow | 14.36 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | N | sq3 | P | stored1_clklow | 14.76 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq22 | N | sq4 | P | stored1_clklow | 14.76 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | N | sq4 | P | stored1_clklow | 14.86 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq22 | N | sq3 | P | stored1_clklow | 14.86 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | P | sna1 | N | stored0_clklow | 15.16 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq22 | P | snb1 | N | stored0_clklow | 15.16 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq3 | P | snc1 | N | stored1_clklow | 15.57 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq4 | P | snd1 | N | stored1_clklow | 15.57 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | N | spb1 | P | stored1_clklow | 15.68 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq22 | N | spa1 | P | stored1_clklow | 15.68 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | P | mq3 | N | stored0_clkhigh | 16.55 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq2 | P | mq4 | N | stored0_clkhigh | 16.55 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq1 | N | mq4 | P | stored1_clkhigh | 16.55 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq2 | N | mq3 | P | stored1_clkhigh | 16.55 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq1 | N | mpb1 | P | stored1_clkhigh | 16.89 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq2 | N | mpa1 | P | stored1_clkhigh | 16.89 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq1 | P | mna1 | N | stored0_clkhigh | 17.00 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq2 | P | mnb1 | N | stored0_clkhigh | 17.00 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq11 | P | mq3 | N | stored0_clkhigh | 17.23 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq22 | P | mq4 | N | stored0_clkhigh | 17.23 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | N | sq1 | P | stored0_clkhigh | 17.23 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | N | sq2 | P | stored0_clkhigh | 17.23 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq1 | N | mq3 | P | stored1_clkhigh | 17.70 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq11 | N | mq4 | P | stored1_clkhigh | 17.70 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq2 | N | mq4 | P | stored1_clkhigh | 17.70 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq22 | N | mq3 | P | stored1_clkhigh | 17.70 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq1 | P | mq4 | N | stored0_clkhigh | 17.82 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq2 | P | mq3 | N | stored0_clkhigh | 17.82 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | N | sq2 | P | stored0_clkhigh | 17.94 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | N | sq1 | P | stored0_clkhigh | 17.94 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq11 | P | mq4 | N | stored0_clkhigh | 18.19 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq22 | P | mq3 | N | stored0_clkhigh | 18.19 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | P | sq2 | N | stored1_clkhigh | 18.31 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | P | sq1 | N | stored1_clkhigh | 18.31 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq11 | P | mna1 | N | stored0_clkhigh | 18.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq22 | P | mnb1 | N | stored0_clkhigh | 18.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | N | mpd1 | P | stored0_clkhigh | 18.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | N | mpc1 | P | stored0_clkhigh | 18.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq11 | N | mq3 | P | stored1_clkhigh | 18.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq22 | N | mq4 | P | stored1_clkhigh | 18.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | P | sq1 | N | stored1_clkhigh | 18.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | P | sq2 | N | stored1_clkhigh | 18.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | P | mnc1 | N | stored1_clkhigh | 18.81 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | P | mnd1 | N | stored1_clkhigh | 18.81 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mna1 | N | sq1 | P | stored0_clkhigh | 18.94 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mnb1 | N | sq2 | P | stored0_clkhigh | 18.94 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq11 | N | mpb1 | P | stored1_clkhigh | 19.07 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq22 | N | mpa1 | P | stored1_clkhigh | 19.07 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpa1 | P | sq2 | N | stored1_clkhigh | 20.40 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpb1 | P | sq1 | N | stored1_clkhigh | 20.40 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | sq1 | N | sq2 | N | stored1_clklow | 20.81 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | N | mq2 | N | stored1_clkhigh | 22.57 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | P | sq2 | P | stored0_clklow | 23.50 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq3 | N | mq4 | N | stored0_clkhigh | 24.14 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | P | mq2 | P | stored0_clkhigh | 25.83 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq3 | N | sq4 | N | stored0_clklow | 26.72 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq3 | P | mq4 | P | stored1_clkhigh | 28.58 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | N | sq22 | N | stored1_clklow | 29.16 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | N | sq22 | N | stored1_clklow | 29.36 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | N | sq11 | N | stored1_clklow | 29.36 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq3 | P | sq4 | P | stored1_clklow | 32.93 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | P | sq22 | P | stored0_clklow | 34.29 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | P | sq22 | P | stored0_clklow | 34.52 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | P | sq11 | P | stored0_clklow | 34.52 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq11 | N | mq22 | N | stored1_clkhigh | 35.95 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq11 | N | sq2 | N | stored1_clkhigh | 36.93 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq22 | N | sq1 | N | stored1_clkhigh | 36.93 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | N | sq2 | N | stored1_clkhigh | 37.69 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | N | mq22 | N | stored1_clkhigh | 38.20 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq2 | N | mq11 | N | stored1_clkhigh | 38.20 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | sna1 | N | stored0_clklow | 39.51 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | snb1 | N | stored0_clklow | 39.51 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | sq3 | N | stored0_clklow | 39.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sq4 | N | stored0_clklow | 39.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | N | sq2 | N | stored1_clkhigh | 41.14 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq2 | N | sq1 | N | stored1_clkhigh | 41.14 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | sq4 | N | stored0_clklow | 41.42 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sq3 | N | stored0_clklow | 41.42 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | sq2 | P | stored0_clklow | 42.26 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | sq22 | P | stored0_clklow | 42.26 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sq1 | P | stored0_clklow | 42.26 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sq11 | P | stored0_clklow | 42.26 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq11 | P | mq22 | P | stored0_clkhigh | 42.84 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | mq2 | N | stored1_clkhigh | 43.42 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | P | mq1 | N | stored1_clkhigh | 43.42 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | mq22 | N | stored1_clkhigh | 44.01 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | P | mq11 | N | stored1_clkhigh | 44.01 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq11 | P | sq2 | P | stored0_clkhigh | 44.31 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq22 | P | sq1 | P | stored0_clkhigh | 44.31 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | sq2 | N | stored1_clkhigh | 44.61 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | P | sq1 | N | stored1_clkhigh | 44.61 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | mq22 | N | stored1_clkhigh | 44.91 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sq2 | N | stored1_clkhigh | 44.91 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | mq11 | N | stored1_clkhigh | 44.91 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq1 | N | stored1_clkhigh | 44.91 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | P | sq2 | P | stored0_clkhigh | 45.21 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | mq2 | N | stored1_clkhigh | 45.21 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | mq1 | N | stored1_clkhigh | 45.21 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | P | mq22 | P | stored0_clkhigh | 46.14 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq2 | P | mq11 | P | stored0_clkhigh | 46.14 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | CLK2 | none | stored1_clkhigh | 46.45 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | mpb1 | P | stored1_clkhigh | 47.08 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn2 | P | mpa1 | P | stored1_clkhigh | 47.08 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn1 | P | cn2 | P | stored1_clkhigh | 47.72 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | sq4 | P | stored1_clklow | 48.04 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sq3 | P | stored1_clklow | 48.04 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | mq4 | P | stored1_clkhigh | 48.37 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn2 | P | mq3 | P | stored1_clkhigh | 48.37 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn1 | N | cn2 | N | stored0_clklow | 49.03 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | mq2 | P | stored0_clkhigh | 49.36 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | mq22 | P | stored0_clkhigh | 49.36 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | mq1 | P | stored0_clkhigh | 49.36 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | mq11 | P | stored0_clkhigh | 49.36 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sq2 | P | stored0_clkhigh | 49.69 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq1 | P | stored0_clkhigh | 49.69 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | cn2 | P | stored1_clkhigh | 49.69 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | cn1 | P | stored1_clkhigh | 49.69 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mna1 | N | mpd1 | P | stored0_clkhigh | 50.03 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mnb1 | N | mpc1 | P | stored0_clkhigh | 50.03 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpa1 | P | mnc1 | N | stored1_clkhigh | 50.71 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpb1 | P | mnd1 | N | stored1_clkhigh | 50.71 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn1 | N | spb1 | P | stored1_clklow | 50.71 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | spa1 | P | stored1_clklow | 50.71 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | P | sq2 | P | stored0_clkhigh | 51.40 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq2 | P | sq1 | P | stored0_clkhigh | 51.40 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | CLK2 | none | stored0_clkhigh | 51.74 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | mq3 | P | stored1_clkhigh | 54.25 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn2 | P | mq4 | P | stored1_clkhigh | 54.25 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mna1 | N | sq2 | P | stored0_clkhigh | 54.98 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mnb1 | N | sq1 | P | stored0_clkhigh | 54.98 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpa1 | P | sq1 | N | stored1_clkhigh | 58.03 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpb1 | P | sq2 | N | stored1_clkhigh | 58.03 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | CLK1 | none | sq3 | N | stored0_clklow | 59.62 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq4 | N | stored0_clklow | 59.62 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq11 | N | mpa1 | P | stored1_clkhigh | 59.62 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq22 | N | mpb1 | P | stored1_clkhigh | 59.62 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | CLK1 | none | sq22 | N | stored1_clklow | 59.62 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq11 | N | stored1_clklow | 59.62 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq3 | P | sq22 | N | stored1_clkhigh | 60.02 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | P | sq11 | N | stored1_clkhigh | 60.02 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | CLK1 | none | sq2 | N | stored1_clklow | 60.02 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq1 | N | stored1_clklow | 60.02 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sq22 | P | stored0_clklow | 60.84 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq11 | P | stored0_clklow | 60.84 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sna1 | N | stored0_clklow | 61.25 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sq2 | P | stored0_clklow | 61.25 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | snb1 | N | stored0_clklow | 61.25 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq1 | P | stored0_clklow | 61.25 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpa1 | P | sq22 | N | stored1_clkhigh | 61.25 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpb1 | P | sq11 | N | stored1_clkhigh | 61.25 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | CLK1 | none | spb1 | P | stored1_clklow | 62.08 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sq4 | P | stored1_clklow | 62.08 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | spa1 | P | stored1_clklow | 62.08 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq3 | P | stored1_clklow | 62.08 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | cn2 | N | stored0_clklow | 63.35 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | cn1 | N | stored0_clklow | 63.35 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | CLK2 | none | stored1_clklow | 63.35 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | CLK2 | none | stored0_clklow | 64.65 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq3 | P | sq11 | N | stored1_clkhigh | 65.52 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | P | sq22 | N | stored1_clkhigh | 65.52 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn1 | P | mpa1 | P | stored1_clkhigh | 65.97 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn2 | P | mpb1 | P | stored1_clkhigh | 65.97 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | N | sq11 | P | stored0_clkhigh | 67.32 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | N | sq22 | P | stored0_clkhigh | 67.32 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mna1 | N | sq11 | P | stored0_clkhigh | 67.77 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mnb1 | N | sq22 | P | stored0_clkhigh | 67.77 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq11 | P | mnb1 | N | stored0_clkhigh | 67.77 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq22 | P | mna1 | N | stored0_clkhigh | 67.77 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpa1 | P | sq11 | N | stored1_clkhigh | 71.05 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpb1 | P | sq22 | N | stored1_clkhigh | 71.05 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | N | sq22 | P | stored0_clkhigh | 72.50 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | N | sq11 | P | stored0_clkhigh | 72.50 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mna1 | N | sq22 | P | stored0_clkhigh | 75.50 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mnb1 | N | sq11 | P | stored0_clkhigh | 75.50 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn1 | N | snb1 | N | stored0_clklow | 80.22 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sna1 | N | stored0_clklow | 80.22 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | N | mpa1 | P | stored1_clkhigh | 80.77 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq2 | N | mpb1 | P | stored1_clkhigh | 80.77 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn1 | N | sq22 | N | stored1_clklow | 81.31 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sq11 | N | stored1_clklow | 81.31 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | sq2 | N | stored1_clklow | 84.10 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sq1 | N | stored1_clklow | 84.10 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | sq3 | P | stored1_clklow | 85.82 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | sq4 | P | stored1_clklow | 85.82 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sna1 | N | spd1 | P | stored0_clklow | 90.58 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | snb1 | N | spc1 | P | stored0_clklow | 90.58 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mna1 | N | mnb1 | N | stored0_clkhigh | 91.19 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | spa1 | P | snc1 | N | stored1_clklow | 91.19 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | spb1 | P | snd1 | N | stored1_clklow | 91.19 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sna1 | N | spc1 | P | stored0_clklow | 95.60 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | snb1 | N | spd1 | P | stored0_clklow | 95.60 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | mq22 | P | stored0_clkhigh | 96.25 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | P | mq11 | P | stored0_clkhigh | 96.25 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sna1 | N | snb1 | N | stored0_clklow | 96.25 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | N | spa1 | P | stored1_clklow | 99.55 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq22 | N | spb1 | P | stored1_clklow | 99.55 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sq4 | N | stored0_clklow | 100.23 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq3 | N | stored0_clklow | 100.23 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | mq2 | P | stored0_clkhigh | 100.90 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | P | mq1 | P | stored0_clkhigh | 100.90 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | sq2 | P | stored0_clkhigh | 101.59 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | P | sq1 | P | stored0_clkhigh | 101.59 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | snc1 | N | snd1 | N | stored1_clklow | 102.27 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | cn2 | N | stored1_clklow | 103.66 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | cn1 | N | stored1_clklow | 103.66 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | N | spa1 | P | stored1_clklow | 103.66 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | N | spb1 | P | stored1_clklow | 103.66 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | P | mnb1 | N | stored0_clkhigh | 105.07 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq2 | P | mna1 | N | stored0_clkhigh | 105.07 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | sq3 | N | spc1 | P | stored0_clklow | 107.22 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq4 | N | spd1 | P | stored0_clklow | 107.22 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | spa1 | P | snd1 | N | stored1_clklow | 113.16 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | spb1 | P | snc1 | N | stored1_clklow | 113.16 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | P | snb1 | N | stored0_clklow | 116.26 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq22 | P | sna1 | N | stored0_clklow | 116.26 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | P | snb1 | N | stored0_clklow | 124.37 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | P | sna1 | N | stored0_clklow | 124.37 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | cn2 | P | stored0_clkhigh | 131.27 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | cn1 | P | stored0_clkhigh | 131.27 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpc1 | P | sna1 | N | stored0_clklow | 135.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpc1 | P | sq3 | N | stored0_clklow | 135.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpd1 | P | snb1 | N | stored0_clklow | 135.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpd1 | P | sq4 | N | stored0_clklow | 135.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq3 | P | snd1 | N | stored1_clklow | 135.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq4 | P | snc1 | N | stored1_clklow | 135.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | mnd1 | N | stored1_clkhigh | 140.43 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | sq4 | P | stored1_clklow | 145.25 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnd1 | N | sq3 | P | stored1_clklow | 145.25 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | spb1 | P | stored1_clklow | 146.23 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnd1 | N | spa1 | P | stored1_clklow | 146.23 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpc1 | P | sq4 | N | stored0_clklow | 149.22 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpd1 | P | sq3 | N | stored0_clklow | 149.22 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpc1 | P | snb1 | N | stored0_clklow | 150.23 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpd1 | P | sna1 | N | stored0_clklow | 150.23 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mna1 | N | mpc1 | P | stored0_clkhigh | 158.56 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mnb1 | N | mpd1 | P | stored0_clkhigh | 158.56 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn1 | N | cn2 | N | stored1_clklow | 158.56 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq3 | N | mpc1 | P | stored0_clkhigh | 160.71 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | N | mpd1 | P | stored0_clkhigh | 160.71 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | cn1 | N | spa1 | P | stored1_clklow | 160.71 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | spb1 | P | stored1_clklow | 160.71 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | sq22 | N | stored1_clkhigh | 164.00 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnd1 | N | sq11 | N | stored1_clkhigh | 164.00 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | sq3 | P | stored1_clklow | 164.00 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnd1 | N | sq4 | P | stored1_clklow | 164.00 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | spa1 | P | stored1_clklow | 167.35 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnd1 | N | spb1 | P | stored1_clklow | 167.35 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpa1 | P | mnd1 | N | stored1_clkhigh | 188.96 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mpb1 | P | mnc1 | N | stored1_clkhigh | 188.96 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq3 | P | mnd1 | N | stored1_clkhigh | 192.82 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | mq4 | P | mnc1 | N | stored1_clkhigh | 192.82 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22 and sq1/sq2 |
| hzdff_1 | spc1 | P | spd1 | P | stored0_clklow | 200.79 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sq22 | N | stored1_clkhigh | 219.19 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq11 | N | stored1_clkhigh | 219.19 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | snd1 | N | stored1_clklow | 229.79 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | snc1 | N | stored1_clklow | 229.79 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpa1 | P | mpb1 | P | stored1_clkhigh | 231.34 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | cn2 | P | stored0_clkhigh | 266.55 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | spa1 | P | spb1 | P | stored1_clklow | 281.33 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | sq22 | N | stored1_clkhigh | 285.15 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | P | sq11 | N | stored1_clkhigh | 285.15 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | mnd1 | N | stored1_clklow | 294.94 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | mnc1 | N | stored1_clklow | 294.94 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | N | sq22 | N | stored1_clkhigh | 303.00 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpc1 | P | mpd1 | P | stored0_clkhigh | 311.29 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mna1 | N | mq4 | N | stored0_clkhigh | 313.40 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq3 | N | mnb1 | N | stored0_clkhigh | 313.40 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | sq22 | N | stored1_clklow | 319.80 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnd1 | N | sq11 | N | stored1_clklow | 319.80 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | sq2 | N | stored1_clklow | 330.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnd1 | N | sq1 | N | stored1_clklow | 330.77 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpc1 | P | sq22 | P | stored0_clkhigh | 342.12 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpd1 | P | sq11 | P | stored0_clkhigh | 342.12 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | mnd1 | N | stored1_clklow | 353.86 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | mnc1 | N | stored1_clklow | 353.86 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | snd1 | N | stored1_clklow | 353.86 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnd1 | N | snc1 | N | stored1_clklow | 353.86 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mnc1 | N | mnd1 | N | stored1_clklow | 370.97 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | spd1 | P | stored0_clklow | 519.78 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | spc1 | P | stored0_clklow | 519.78 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq11 | P | sq22 | P | stored0_clkhigh | 544.91 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | snd1 | N | stored1_clklow | 567.42 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | snc1 | N | stored1_clklow | 567.42 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq1 | N | sq22 | N | stored1_clkhigh | 680.78 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | sq2 | N | sq11 | N | stored1_clkhigh | 680.78 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | P | sq22 | P | stored0_clkhigh | 743.18 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | P | sq11 | P | stored0_clkhigh | 743.18 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpc1 | P | spd1 | P | stored0_clklow | 839.13 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mpd1 | P | spc1 | P | stored0_clklow | 839.13 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | sq22 | P | stored0_clkhigh | 873.79 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | sq11 | P | stored0_clkhigh | 873.79 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | mpd1 | P | stored0_clklow | 891.65 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | mpc1 | P | stored0_clklow | 891.65 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn1 | N | mpd1 | P | stored0_clklow | 903.76 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | cn2 | N | mpc1 | P | stored0_clklow | 903.76 fC | 1000 fC flips sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq11 | N | sq22 | N | stored1_clkhigh | 909.88 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq22 | N | sq11 | N | stored1_clkhigh | 909.88 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK1 | none | mnd1 | N | stored1_clkhigh | 947.46 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | CLK2 | none | mnc1 | N | stored1_clkhigh | 947.46 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq1 | N | sq22 | N | stored1_clkhigh | 973.38 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |
| hzdff_1 | mq2 | N | sq11 | N | stored1_clkhigh | 973.38 fC | 1000 fC flips mq1/mq2, mq3/mq4, mq11/mq22, sq1/sq2, sq3/sq4 and sq11/sq22 and the outputs |

The hzdff_1 rows are every combination that flips the flip-flop in the same study of its schematic at tt, as committed in `doc/upset2/hzdff_1_tt.csv`, and are written by `python -m colser.upset2 hzdff_1 --table doc/upset2/hzdff_1_tt.csv`. Their state names the stored value and the level at which the clock is held. Every data slice will take its rows from the same study on its own schematic.

## Timing of the paired inputs

An output copy of hzlat_1 and hzdff_1 moves only when both copies of its data and of its clock have moved, and in hzdff_1 a copy whose data arrives after its own clock edge can restore the old value in the other copy. The Liberty view of hzlat_1, hzdff_1 and every data slice therefore gives each output delay arcs from both copies of its clock and of its data, and constrains each data copy against both clock copies (D1 against GATE1 and GATE2 in hzlat_1).

Every arc and constraint is characterised with the two copies switching together, as the signoff configuration's `legal` applies them, and the timing tool adds the skew between the copies. An arc taken with the other copy late would hold the skew in its table, where `signoff` re-simulates it with the copies together, and a timing tool that adds the skew would count it twice.

A testbench drives the copies of the clock and of the data 50, 100 and 200 ps apart, in both orders, and compares the output delay that OpenSTA predicts from the Liberty view with the delay that ngspice gives on the extracted netlist.

## Columns

### Deserialiser hold latch

Each copy of the deserialiser's hold latch is transparent only while its EN copy is high and its CLK copy is low. A word that stands in the shift register from one rising edge to the next can then be taken with EN launched from a rising edge, and the next shift cannot pass into the latch.

### PRBS source

The serial output obeys s[n] = s[n-6] xor s[n-7], the generator x^7 + x^6 + 1 with the exponents read as delays. The register bits are numbered 1 to 7 from the serial input, the output is bit 7, and the exclusive OR sits at the input of bit 2, where bit 1's output meets the feedback from bit 7. Putting the exclusive OR at the input of bit 7 instead gives s[n] = s[n-1] xor s[n-7], the mirrored sequence with the same period. `colser.lfsr` computes the recurrence itself and reads no column description.

### Upset testing

The bench upset_hzlat writes hzlat_1 with D1 and D2 at 0 or at 1 while GATE1 and GATE2 are high, closes the gates and then moves D to the other level, so that a hit which opens one copy's pass gate lets the wrong value in. The inputs are driven through sg13g2_buf_1 cells, and Q1 and Q2 carry 2 fF each. Every net of the extracted netlist except VDD and VSS is struck 3 ns into the hold in both stored states, with a current that drives it from its level toward the other rail. A net with only N source or drain diffusion is also pulled below VSS, and a net with only P diffusion above VDD, in the states where the first strike drives it the other way, as a hit on that diffusion does.

| Item | Value |
|---|---|
| Double-exponential hit | time constants 10 ps and 100 ps, 1000 fC, then 1 fC and ten geometric bisection rounds wherever 1000 fC flips |
| Rectangular hit | 10 mA for 50, 500 and 5000 ps at the top, with 50 ps edges, each in its own run |
| Read | 10 ns after the start of a double-exponential hit and after the end of a rectangular one |
| Logic level | below 30 % of VDD reads 0, above 70 % reads 1, between reads as no value |

A case flips when a pair of the generator input reads another value than before the hit, or its copies disagree. Q1 and Q2 are recorded apart. The figure flips counts the node, state and direction cases flipped by a double-exponential hit, rect_flips those flipped by any rectangular hit, and qcrit_min_fc is the least critical charge, or 1000 with qcrit_bound = 1 when nothing flipped. Each case goes to `build/upset/hzlat_1_CORNER.csv`.

The bench upset_hzdff writes hzdff_1 in four states, each stored value with the clock held low and held high (stored0_clklow, stored0_clkhigh, stored1_clklow and stored1_clkhigh). D1 and D2 stand at the value while CLK1 and CLK2 are low, the clocks rise at 0.5 ns and, in the clock-low states, fall again at 1.5 ns. D moves to the other level at 2.0 ns in every state, so that the master of a clock-low state holds the other value when the hit comes. The drivers, loads, hits, read, logic levels and flip rule are those of upset_hzlat, with the six pairs of the generator input judged. Its cases go to `build/upset/hzdff_1_CORNER.csv`.

The upset bench also strikes every data slice and the clock-buffer slice on its extracted netlist, in every hold state. Every slice must show zero flips.

The two-node study strikes every pair of nets of hzlat_1, and of hzdff_1, other than VDD and VSS at once, with equal double-exponential hits on both, in the writes, holds, reads and charge search of the cell's upset bench. A net with only N diffusion is pulled low and one with only P diffusion high, whatever it holds, and a net with both, or with none in the cell, is pulled toward the rail opposite its level. It runs on each schematic at tt through `make upset2`, which writes `doc/upset2/CELL_tt.csv` with the sha256 of the CDL, and the spaced-node table must hold every combination that flips there. CI runs it again on the extracted hzlat_1 and hzdff_1 at tt, where it strikes only the combinations whose driven diffusions are drawn closer than the redundant pair distance, and every combination with a net that has no diffusion in the cell. Each combination that flips there and that the table lacks must stand on the pending list with its nets, state, least charge and drawn distance. A combination drawn at or beyond the distance is struck only by the full study of the extracted cell, which is run for review, and its pending row says so. A run that leaves out the combination of a pending row neither confirms nor refutes the row.

### Stopped clock

The bench stopped_hzdff checks that hzdff_1 keeps its state while its clock is stopped. It writes the four states of upset_hzdff with the same drivers, loads and waveforms, and then leaves the clock and D at their last levels for 1 ms. The drivers run from a supply of their own, and each state's cell from its own VDD source, so the power of that source is the cell's leakage alone. The current that the inputs carry through the drivers is not counted.

| Item | Value |
|---|---|
| Write | 0 to 5 ns, at most 10 ps a step |
| Hold | 1 ms from the node voltages at 5 ns, at most 1 us a step |
| Read | Q1, Q2 and the six pairs of the generator input, at the end of the write and at the end of the hold, with the logic levels of upset_hzdff |
| Leakage | charge delivered by the cell's VDD source over the hold, times VDD, divided by 1 ms |

A case is lost when a pair, or Q1 and Q2, reads another value at the end of the hold than at the end of the write, or its copies disagree. The figure lost counts the lost cases and must be 0 at every corner. A write that leaves a pair without one value, or Q1 and Q2 away from the stored value, stops the bench with an error. The leakage of each state is reported in nW and is bound by no row.

## Corners

| Name | Process | VDD | Temperature |
|---|---|---|---|
| tt | tt | 1.20 V | 25 C |
| ss | ss | 1.08 V | 125 C |

The ss corner is also the slow hot corner for standby leakage. The corners and the binding specification rows are locked in `signoff/colser.limits.toml`.

## Characterisation

The Liberty views are measured with ngspice on the netlist that `signoff extract` writes, at both corners, with the kit's `cornerMOSlv.lib`. Inputs are driven by straight ramps from an ideal source.

| Item | Value |
|---|---|
| Input slew index | 0.02, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns, from 20 % to 80 % of VDD |
| Load index | 0.5, 2, 5, 10, 20, 50 and 100 fF |
| Delay | from the input at 50 % of VDD to the output at 50 % |
| Output slew | from 20 % to 80 % of VDD |
| Enable delay | the output starts at the rail opposite to the one it is driven to |
| Disable delay | the output is held at half VDD by an ideal source, and the delay runs to the point where the stack's current into it has fallen to a tenth of its value before the edge. The disable slew is the time that current takes from 80 % to 20 %. |
| Pin capacitance | charge over swing on a 0.1 ns ramp, averaged over the logic states in which the pin is low, the stored value included. A pin of a latch or flip-flop ramps with its pair, and a closed latch counts once for each value it holds. A latch's data pin loads its driver far more while the latch is open than this mean. A three-state output is measured with both of its stacks off. |
| Switching energy | energy from the supply over the edge and its settling, less the leakage and less the load's C times VDD squared for each rising output, shared equally among the outputs that switch. An input edge that switches no output is booked on the input pin at the lightest load. |
| Leakage | power from every source at the DC operating point of each input state. A floating output settles where the leakage of its two stacks balances. |

Each edge whose paired inputs differ before or after it is an enable or a disable of the outputs, and carries a `when` condition on the other copy. The sense of such an arc names the input edge that enables or disables, as OpenSTA reads it.

The copies of a latch's data and enable pairs switch together on one ramp, as the signoff configuration's `legal` has them, and a latch's arcs carry no `when`. A state with the latch closed is reached from a transparent start: the enable falls, then the data moves to its level, with 0.05 ns edges 0.5 ns apart before the measured edge. Its leakage is taken at the DC operating point that starts from the node voltages after these edges. Latch decks run the gear method with trtol 0.15 and a 20 ps step cap, and other cells keep trapezoidal steps of at most 2 ps.

### Setup and hold of latches and flip-flops

Setup and hold are searched for each data edge at data and enable slews of 0.02, 0.2 and 1.6 ns. Both copies of each pair share one ramp, and the outputs carry the lightest load. The offset is the time between the data edge and the closing enable edge, both taken at 50 % of VDD. A trial passes when Q1 and Q2 lie within 10 % of VDD of the level they should hold 1 ns after the later ramp ends: the new level for setup, the old level for hold. Each search starts from a bracket that reaches 0.5 ns beyond both ramps on either side, checks that one end fails and the other passes, and then halves the bracket 12 times. The setup is the least lead of the data edge at the passing end of its final bracket. The hold is the least lag of the data edge at the passing end of its own, and it is negative when the data may change before the enable edge.

A flip-flop is timed against the rising clock edge that captures, and its delay arcs and its setup and hold trials share one history before that edge. A first clock pulse writes a level: the stored value of a delay arc, the old level for a setup trial and the new level for a hold trial. The clock falls and the data then takes the level that stands before the measured edge, the old level in both trials, with 0.05 ns edges 0.5 ns apart. The measured edge starts 9 ns (six times 15 kOhm and 100 fF) later than one more such step would, or later where a trial's data edge needs the room before it, so the heaviest load has settled and the data has stood at its level for over 9 ns by then. The outputs therefore have to move in both searches, so a trial in which the flip-flop takes neither level fails.

### Hold of hzinv_1

The bench hzinv_hold drives A1 and A2 of hzinv_1 through two sg13g2_buf_1 cells and loads Y1 and Y2 with the inputs of a second hzinv_1. For each held level it first writes the opposite level, then drives both inputs to the held level and lets the output settle. One input then moves, A1 in one case and A2 in the other, and the inputs stay unequal for 10 ns after that input passes half of VDD. The drift of an output is the largest distance between its voltage in that time and its voltage just before the edge, as a percentage of VDD, so the kick that the moving input couples into the floating output counts. The figure drift_pct is the largest drift of Y1 and Y2 over both levels and both orders, and must not exceed 10 %.

Each stack of hzinv_1 puts a different input next to the output in its P and in its N half (Y1: A2 in the P half and A1 in the N half, Y2 the other way round). An input edge then reaches a floating output through one drain overlap only. With A2 next to the output in both halves, as first drawn, a `signoff sim signoff/colser.toml hzinv_hold` run gave 10.9 % at tt and 10.5 % at ss, almost all of it the kick.

## Operation

At power-up the two copies of a stored node can disagree, and the loop then floats. The first write drives both copies and ends that state, so every testbench and every column starts with a write.
