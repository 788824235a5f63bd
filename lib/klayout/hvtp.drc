# hvtp.3 and hvtp.4, periphery rules the kit's KLayout deck (sky130A_mr.drc) does not
# check (it has hvtp.1 and hvtp.2 only) and Magic checks only between non-standard-cell
# devices: the speed cells (hu_hs_*) rely on them, having hvtp beside their pfets.
#   klayout -b -r hvtp.drc -rd input=X.gds -rd report=X.lyrdb   (kdrc.rb runs it after the deck)
source($input)
deep
report("hulvet hvtp.3 / hvtp.4", $report)
diff  = input(65, 20)
poly  = input(66, 20)
nwell = input(64, 20)
hvtp  = input(78, 44)
pgate = diff & poly & nwell
under = pgate.interacting(hvtp)
# hvtp.3: a pfet gate that hvtp touches lies inside it, 0.18 from its edges
(under - hvtp).output("hvtp.3", "hvtp.3 : pfet gate partly outside hvtp")
hvtp.enclosing(under, 0.18, euclidian).output("hvtp.3", "hvtp.3 : min. enclosure of pfet by hvtp : 0.18um")
# hvtp.4: a pfet gate outside hvtp keeps 0.18 from it
hvtp.separation(pgate.not_interacting(hvtp), 0.18, euclidian).output("hvtp.4", "hvtp.4 : min. spacing of pfet and hvtp : 0.18um")
