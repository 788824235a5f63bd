# hu_fill_4: 4 site(s) of rails, wells, implants and marker, nothing else:
# fills gaps in a row so wells and implants stay continuous (nwell.2a).
hu::begin hu_fill_4
hu::finish
