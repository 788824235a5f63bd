# hu_xor3_tg_1

Three-input XOR with transmission gates: **X = A ^ B ^ C**. The sum gate of the
CCS adder (ccs_tg_adder_4bit, section 3.4.1 and Table 3, row "XOR (all
transistors)"). Kit twin: sky130_fd_sc_hd__xor3_1 (pins A, B, C, X).

Two TG XOR stages, 16 devices:

- inverters Ab = !A, Bb = !B, Cb = !C, Pb = !P
- stage 1: P = A ? Bb : B (TG pair selected by A and Ab)
- stage 2: X = C ? Pb : P (TG pair selected by C and Cb)

**X is a non-restoring node**: it is the shared output of the second TG pair and
has no driver of its own. It is driven through one TG from the inverter Pb, or
through two TGs from the input B or the inverter Bb. Its lab (`xor3`) checks
that X ends every one of the 8 vectors within 5% of the rails (bench `swing`
0.05) at tt and ss, with a 3 ns vector period. Loads heavier than its measured
max_capacitance (the Liberty: about 0.029 pF at tt, 0.017 pF at ss, where X's
slowest edge reaches 1.5 ns) need a buffer after X.

## Pins

| pin | direction | li1 grid point (x, y um) | shape |
|---|---|---|---|
| B | input | 0.51, 1.19 | stage-1 data strap (TG sources and the B inverter's gate via metal1) |
| A | input | 4.59, 0.85 | contact strip of the A inverter's gate |
| X | output | 6.97, 1.19 | stage-2 output strap |
| C | input | 9.69, 0.85 | contact strip of the C inverter's gate |
| VPWR, VGND | supply rails (met1) | | |
| VPB, VNB | nwell, pwell bodies | | |

The delay/energy arc of the lab is A -> X: A selects the first stage, so a
change of A goes through the A inverter to the crossed TG gates and then through
both TG stages, the longest path in the cell (a change of B passes the same two
TGs without the inverter in front; C only the last pair). It is also the arc
the kit's xor3_1 tables quote.

## Size

23 sites x 1 row: 10.58 x 2.38 um = 25.18 um2.

## Layout

Each stage is one diffusion island: data strap | TG pair | output strap | TG
pair | inverted-data strap | data inverter | VGND/VPWR | select inverter |
inverted-select strap. The two TGs of a pair have crossed gates (the nfet of one
and the pfet of the other share a gate net), so each of the four gates is its
own poly stub ending in a poly contact in the gap; the nfet stub sits next to
the left strap of each half and the pfet stub next to the right one. The gate
nets cross over the li1 straps on metal1 tracks at y 0.665 (data to its
inverter), 1.035 (select), 1.405 (select bar) and 1.775 (P from stage 1 to stage
2), each 0.23 high (met1.4 around the via1 pads) and at least 0.25 from the
rails' metal1. Away from the gates the diffusion is a strip just enclosing the
contact row, to keep the long source/drain runs light.

## Transistors

| device | type | W um | L um | gate | between |
|---|---|---|---|---|---|
| XMNA, XMPA | nfet_01v8 / pfet_01v8_hvt | 0.42 / 0.78 | 0.15 | A | Ab and VGND / VPWR |
| XMNB, XMPB | nfet_01v8 / pfet_01v8_hvt | 0.42 / 0.78 | 0.15 | B | Bb and VGND / VPWR |
| XMNC, XMPC | nfet_01v8 / pfet_01v8_hvt | 0.42 / 0.78 | 0.15 | C | Cb and VGND / VPWR |
| XMNP, XMPP | nfet_01v8 / pfet_01v8_hvt | 0.42 / 0.78 | 0.15 | P | Pb and VGND / VPWR |
| XMN10, XMP10 | nfet / pfet_hvt | 0.42 / 0.78 | 0.15 | Ab / A | B and P |
| XMN11, XMP11 | nfet / pfet_hvt | 0.42 / 0.78 | 0.15 | A / Ab | Bb and P |
| XMN20, XMP20 | nfet / pfet_hvt | 0.42 / 0.78 | 0.15 | Cb / C | P and X |
| XMN21, XMP21 | nfet / pfet_hvt | 0.42 / 0.78 | 0.15 | C / Cb | Pb and X |

## Sizing: the document's 0.18 um widths next to ours

| device | document (0.18 um) W nm | hulvet (SKY130) W um | why |
|---|---|---|---|
| every nfet (TGs and inverters) | 220 | 0.42 | The document makes the XOR minimum sized (it only loads the carry path). 220 nm is the 0.18 um minimum; SKY130's minimum width is 0.42 um (diff/tap.2). |
| every pfet (TGs and inverters) | 420 | 0.78 | The document asks Wp ~ 2 x Wn for equal rising and falling edges. 2 x 0.42 = 0.84 exceeds the template's widest single pfet finger (0.785); we keep one finger at 0.78 (ratio 1.86) rather than two fingers, which would double the gate load on A, B, C and P. A first pass with 0.42 pfets left the slowest rise of X (three hvt pfets in series) far outside the 5% band at ss at a 2 ns period. |

Every device is a single finger in one nfet and one pfet row, as the 2.38 um
template allows (nfet 0.42 < 0.52, pfet 0.78 < 0.785).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_xor3_tg_1 | 25.18 | 3.75 | 432.2 | 47.85 | 10.73 |
| sky130_fd_sc_hd__xor3_1 | 23.77 | 2.41 | 399.0 | 62.87 | 15.59 |

Timing and power over 7 slews x 7 loads: hu_xor3_tg_1__tt_025C_1v80.lib and hu_xor3_tg_1__ss_100C_1v60.lib (make views).
