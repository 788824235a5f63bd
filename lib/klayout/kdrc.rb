# klayout -b -r kdrc.rb -rd list=ARR.txt -rd out=ARR.gds -rd deck=DECK -rd report=ARR.lyrdb -rd thr=N
# Several check arrangements in one KLayout start (each start costs 2.5 s, the
# kit deck's setup about as much again): each arrangement becomes its own cell,
# 100 um above the previous one (far beyond any rule's reach), under one top;
# the kit deck then runs once on it. ARR.txt has one line per instance:
# "arrangement gds_path width height x y fx fy" (um; fx/fy = mirrored in x/y),
# each cell placed from its own GDS as a placer would (as assemble.py does).
lay = RBA::Layout::new
lay.dbu = 0.001
top = lay.create_cell("kdrc_top")
cells = {}
arrs = {}
File.read($list).split("\n").each do |line|
  next if line.strip.empty?
  arr, path, w, h, x, y, fx, fy = line.split
  w, h, x, y = [w, h, x, y].map(&:to_f)
  unless arrs[arr]
    arrs[arr] = lay.create_cell(arr)
    top.insert(RBA::DCellInstArray::new(arrs[arr].cell_index, RBA::DTrans::new(0, false, 0, 100.0 * (arrs.size - 1))))
  end
  unless cells[path]
    before = lay.each_cell.map(&:cell_index)
    lay.read(path)
    fresh = lay.top_cells.select { |c| !before.include?(c.cell_index) && c.cell_index != top.cell_index }
    cells[path] = fresh[0].cell_index
  end
  fx, fy = fx == "1", fy == "1"
  # mirror about x (y -> -y) then rotate: fy alone = M0, fx alone = M90, both = R180
  t = if fx && fy then RBA::DTrans::new(2, false, x + w, y + h)
      elsif fy then RBA::DTrans::new(0, true, x, y + h)
      elsif fx then RBA::DTrans::new(2, true, x + w, y)
      else RBA::DTrans::new(0, false, x, y) end
  arrs[arr].insert(RBA::DCellInstArray::new(cells[path], t))
end
lay.write($out)
$input = $out
$feol = "1"; $beol = "1"; $offgrid = "1"
RBA::Macro::new($deck).run
# then our hvtp.3 / hvtp.4 rules (lib/klayout/hvtp.drc), which the kit deck lacks, into
# a second report beside the first (REPORT with .hvtp.lyrdb for .lyrdb)
$report = $report.sub(/\.lyrdb$/, "") + ".hvtp.lyrdb"
RBA::Macro::new(File.join(File.dirname(__FILE__), "hvtp.drc")).run
