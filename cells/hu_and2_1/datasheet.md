# hu_and2_1

Two-input AND: **X = A & B**, built as the adder's AND gate is built
(ccs_tg_adder_4bit, section 3.4.2 and Table 3, rows "NAND" and "AND inverter"):
a NAND2 followed by a larger output inverter, both inside one cell.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 0.51, 1.19 |
| B | input | 1.53, 1.19 |
| X | output | 2.55, 1.19 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

7 sites x 1 row: 3.22 x 2.38 um = 7.66 um2.

## Transistors

| device | type | W um | L um | gate | stage |
|---|---|---|---|---|---|
| XNA | nfet_01v8 | 0.52 | 0.15 | A, next to nd | NAND |
| XNB | nfet_01v8 | 0.52 | 0.15 | B, next to VGND | NAND |
| XPA, XPB | pfet_01v8_hvt | 0.78 each | 0.15 | A, B | NAND |
| XNI1, XNI2 | nfet_01v8 | 2 x 0.52 | 0.15 | nd | inverter |
| XPI1, XPI2 | pfet_01v8_hvt | 2 x 0.78 | 0.15 | nd | inverter |

One diffusion strip per device row, gates A, B, I1, I2 from left to right. The
NAND's ground source and the inverter's first source share one contact, as do
the pfet sources; the NAND output nd runs on li1 from the A nfet drain over the
uncontacted stack node to the shared pfet drain, then over the pfet band to the
inverter's single gate contact.

## Sizing: the document's 0.18 um widths next to ours

| device | document (0.18 um) W nm | hulvet (SKY130) W um | why |
|---|---|---|---|
| NAND nfets | 920 | 0.52 each | The document sizes the NAND to the W_eff of a 920/420 inverter with the series nfets doubled. Doubling would need two fingers per nfet; we keep one finger at the template's widest single nfet (0.52), as in hu_nand2_1. |
| NAND pfets | 920 | 0.78 each | The inverter-equivalent pfet (hu_inv_1's 0.78, just under the widest single pfet finger 0.785). |
| AND inverter nfet | 1420 (text: 2840/1420 as Wp/Wn) | 2 x 0.52 = 1.04 | The document makes the inverter about three times the NAND's widths so that it drives the fan-out while the NAND presents a small input load. Table 3 lists the inverter as PMOS 1420 / NMOS 2840, but the text gives 2840/1420 in its Wp/Wn order; we follow the text (pfet wider). Two fingers double the NAND's widths: the intent (inverter larger than the NAND, pfet about 1.5 x nfet) is kept within a 2.38 um row and a 7-site cell; a third finger would add two sites. |
| AND inverter pfet | 2840 (text) | 2 x 0.78 = 1.56 | Same, two fingers at hu_inv_1's pfet width. |

Minimum widths in SKY130 are 0.42 um for both devices (diff/tap.2); the
template's widest single fingers are nfet 0.52 and pfet 0.785, so every width
above 0.52 / 0.785 is reached by fingers.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_and2_1 | 7.66 | 1.44 | 184.4 | 28.91 | 5.38 |
| sky130_fd_sc_hd__and2_1 | 6.26 | 1.16 | 202.8 | 25.12 | 4.14 |

Timing and power over 7 slews x 7 loads: hu_and2_1__tt_025C_1v80.lib and hu_and2_1__ss_100C_1v60.lib (make views).
