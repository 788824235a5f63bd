# hulvet template: the ONE place that fixes the row. Every cell, the tech LEF,
# the OpenROAD tracks and the checks read these numbers (all in um).
# Plain Tcl so tclsh, magic and openroad can all `source` it.
namespace eval ::T {
    variable lib       hulvet
    variable site      hu_site          ;# own SITE: does not abut sky130_fd_sc_hd (2.72 um rows)
    variable site_w    0.46
    variable pitch     0.34
    variable row_h     2.38             ;# 7 x pitch
    variable grid      0.005            ;# manufacturing grid

    # Power rails: met1 centred on the row edges, li1 under them, mcons at every
    # site centre so that abutting or flipped neighbours' vias always coincide.
    variable rail_m1_w 0.48
    variable rail_li_w 0.17
    variable cut       0.17             ;# licon / mcon size
    variable li_w      0.17             ;# li1 minimum width (li.1): a pin's shape and LEF port at least this both ways

    # Pins: li1 shapes; each must contain a point of the cell-relative
    # 0.34 um grid x = 0.17 + 0.34 i, y = 0.17 + 0.34 j (j = 1..5, off the rails).
    variable pin_org   0.17
    variable pin_rows  {0.51 0.85 1.19 1.53 1.87}

    # Device bands. nfets grow up from n_bot, pfets grow down from p_top.
    # Their limits keep poly.2 (0.21) across a flipped row seam:
    # 0.235 - 0.13 (poly.8) = 0.105 = 0.21 / 2.
    variable n_bot     0.235
    variable n_top_max 0.755            ;# widest single nfet finger 0.52
    variable p_top     2.145
    variable p_bot_min 1.36             ;# widest single pfet finger 0.785
    # Gate contacts sit in the gap: >= n_top_max + 0.19 (licon.14) and
    # <= p_bot_min - 0.235 (licon.9 + psdm.5a), cut centre at gcon_y.
    variable gcon_y    1.035
    # Diffusion contacts: 0.06 diffusion overlap along y (licon.5c), 0.055 to the gate (licon.11).
    variable ncon_y    0.38
    variable pcon_y    2.0
    variable con_gate  0.055

    # Wells and implants (drawn as full-width bands in every cell).
    # nwell bottom: >= n_top_max + 0.34 (diff/tap.9) and <= p_bot_min - 0.18 (diff/tap.8)
    variable nwell     {1.14 2.57}
    variable nsdm      {0.0 0.88}       ;# n_top_max + 0.125 (nsd.5)
    variable psdm      {1.235 2.38}     ;# p_bot_min - 0.125
    variable hvtp      {1.18 2.38}      ;# in EVERY cell, or hvtp corners touch between rows
    variable tap_nsdm  {1.71 2.38}      ;# tap cell: implants swap over its taps
    variable tap_psdm  {0.0 0.67}
    variable tap_sites 2                ;# two sites so taps abut each other (diff/tap.3)

    # Latch-up: LU.2 / LU.3 allow 15.0 um from any diffusion to its tap.
    # Taps every 14 um (each point is within 7 um + one cell of a tap).
    variable lu_max    15.0
    variable tap_pitch 14.0

    # Devices: nfet_01v8 and pfet_01v8_hvt by default, pfet_01v8 as the speed option.
    variable nfet      sky130_fd_pr__nfet_01v8
    variable pfet      sky130_fd_pr__pfet_01v8_hvt
    variable pfet_fast sky130_fd_pr__pfet_01v8
    variable L         0.15

    # The speed cells (hu_hs_*: pfet_01v8, no hvtp over their pfets). Every other
    # cell carries hvtp up to the nwell seam, so a hole opened to that seam meets
    # a flipped neighbour's hole corner to corner (hvtp.2) wherever two speed
    # cells stand diagonally, at any site offset. A speed cell therefore keeps
    # hvtp (1) as a bar across the nwell seam, mirror-symmetric about it like
    # the nwell's top (2.19 .. 2.57): 0.38 tall alone (hvtp.1: the top row of a
    # block, a cell between taps), coincident with a flipped speed cell's bar,
    # inside a flipped hvt cell's band; and (2) as the band's full height in a
    # strip 0.38 wide at its left and right edges, so that every neighbour's
    # band meets hvtp of its own height (a bar meeting a band joins it through
    # a 0.19 neck: hvtp.1, measured in tap|cell|tap) and a lone strip is wide
    # enough (hvtp.1). Its pfet gates keep 0.18 below the bar and beside the
    # strips (hvtp.4); their diffusion grows up from p_bot_min.
    variable hvtp_fast      {2.19 2.57}
    variable hvtp_fast_edge 0.38
    variable hvtp_clear     0.18        ;# hvtp.3 / hvtp.4: pfet gate to hvtp edge
    variable p_top_fast     2.01        ;# bar bottom - hvtp_clear: widest pfet finger 0.65
    variable pcon_y_fast    1.865       ;# top contact row: 0.06 pdiff overlap below p_top_fast (licon.5c)
    # No lvt device fits. pfet_01v8_lvt: lvtn must keep 0.38 from every hvtp
    # (lvtn.9), here the bar at 2.19 and the neighbours' bands, and enclose the
    # gate by 0.18 (lvtn.4b): gate top <= 1.63, W <= 0.27 from p_bot_min, under
    # the 0.42 minimum; its L must also be >= 0.35 (poly.1b). nfet_01v8_lvt with
    # its gate at n_bot: the lvtn edge must lie within 0.055 of the pwell seam
    # (lvtn.4b to its own gate 0.235 above, lvtn.3a to a flipped neighbour's gate
    # 0.235 below), so a flipped speed cell's lvtn meets it in a neck of 0.11 at
    # most, or corner to corner (lvtn.1a / lvtn.2 ask 0.38). Stopping 0.19 short
    # of the seam instead (half of lvtn.2) leaves the gate 0.37 to n_top_max:
    # W <= 0.385, a width the kit's models do not cover (ngspice stops:
    # reports/speed.md).

    # Routing tracks (offset pitch) per layer, for the tech LEF and OpenROAD.
    variable tracks {
        li1  {0.17 0.34  0.17 0.34}
        met1 {0.17 0.34  0.17 0.34}
        met2 {0.23 0.46  0.23 0.46}
        met3 {0.34 0.68  0.34 0.68}
        met4 {0.46 0.92  0.46 0.92}
        met5 {1.70 3.40  1.70 3.40}
    }
}
