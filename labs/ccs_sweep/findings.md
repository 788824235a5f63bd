## What the sweep shows (written from the run of 2026-12-16; the generated lines above are the current numbers)

Mapping to the document's Table 2: its widths are p/n in nm at 0.18 um (420/220 is its minimum TG, p about 2 x n).
Here every size is n / p in um; the SKY130 minimum is 0.42 um for both devices, and the hvt pfet is the weaker one.
The document's "all muxes equal, minimum" (220/220 same) is row e1; "all equal, larger" (420/420 and 920/920 same)
are e2, e2p, e4; its chosen "first mux larger than second" (920/420 CLA with 420/220 CCS: about twice the width)
is c2s1 (= the library slice, row lib) and c2ps1 (the CLA pfets widened to 0.575, closest to its p/n ratio);
c3s1, c4s1, c4s2 push the ratio or the scale further; c1s2 is the reverse (smaller first) as a control.

Winner in SKY130 (tt, extracted R+C): for delay, CLA larger than CCS, about two to one -- c2ps1 (CLA 2 x 0.42 / 2 x 0.575,
CCS 0.42 / 0.42): slice tp 1069 ps against 1138 ps for all-minimum (-6%), COUT tPLH 1061 / tPHL 1044 ps (nearly equal,
as the document found for its choice; 2:1 with 0.42 pfets gives 1137 / 1014), at +18% Pav and +11% PDP. The library slice (c2s1 / lib, CLA 2 x 0.42, CCS 0.42) is 2% behind it with the same area.
For PDP and EDP the all-minimum sizings win (e1p lowest, e1 1% behind), as the document also found for PDP (its 220/220 row).

Does the document's conclusion hold? Yes, in its shape: (1) making the first (CLA) mux larger than the second (CCS) gives the
shortest delay, with rise and fall times brought together; (2) it costs a little power, and PDP is somewhat worse than
all-minimum (document +3%, here +10 to +11%). Two differences: the best ratio is about 2:1 and stops there (3:1 is 1-3% slower,
4:1 9% slower, 4:2 15% slower), and enlarging all muxes equally is clearly slower here (e2 +4%, e4 +22% on slice tp) where the
document saw little change. The reason is in this slice's wiring: each CLA mux output drives the SELECT of the next bit's CLA
mux (its inverter and every TG gate), so a larger CLA TG is also a larger gate load on the carry chain, and the minimum select
inverter has to switch it. A wider pfet (0.575) helps at every scale: it speeds the rising carry through the hvt pfets.

Consequence for the reference cells: keep the CCS_MUX hu_mux2_tg_1 at the minimum and the CLA_MUX at two fingers
(hu_mux2_tg_2, the "larger first" strategy the document chose); widening the CLA's TG pfets to 0.575 um (HU_MUX_WP, same
10 sites) is worth a further 2% on tp for 0.6% PDP -- a library decision left to the cell owner, not made here.
For low-power use the all-minimum slice (e1 / e1p) has the lowest power, PDP and EDP.

Why the nfet does not grow: in the hu_mux2_tg_2 frame the TG gates reach their select nets through poly arms to contacts
outside the strip; an nfet wider than 0.42 (0.48 tried) breaks licon.14 and poly.4 at the SB contact beside the select
inverter, so the nfet width only grows by fingers. hu_mux2_tg_1's frame (gate pads inside the TG columns) holds both devices
at 0.42, so every sized variant is drawn by the hu_mux2_tg_2 source with NF = 1..4 (NF 1 places the same A0 / X / A1
verticals as hu_mux2_tg_1); c2s1 and lib differ only by that frame, and their figures agree within 0.2%.
