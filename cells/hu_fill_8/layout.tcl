# hu_fill_8: 8 site(s) of rails, wells, implants and marker, nothing else:
# fills gaps in a row so wells and implants stay continuous (nwell.2a).
hu::begin hu_fill_8
hu::finish
