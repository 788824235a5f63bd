# hu_fill_1: 1 site(s) of rails, wells, implants and marker, nothing else:
# fills gaps in a row so wells and implants stay continuous (nwell.2a).
hu::begin hu_fill_1
hu::finish
