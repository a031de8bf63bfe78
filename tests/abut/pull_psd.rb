# pull_psd.rb -- planted fault: a copy of one slice's GDS with its pSD
# (14/0) pulled D um short of the cell's right edge (everything of pSD
# beyond w - D removed).
# Usage: klayout -b -r tests/abut/pull_psd.rb -rd in=CELL.gds -rd out=CELL.gds -rd cell=NAME -rd d=0.05
ly = RBA::Layout.new
ly.read($in)
c = ly.cell($cell) or raise "no cell #{$cell}"
pb = ly.find_layer(189, 4) or raise "no boundary"
w = c.dbbox_per_layer(pb).right
li = ly.find_layer(14, 0) or raise "no pSD in #{$cell}"
cut = RBA::Region.new(RBA::DBox.new(w - $d.to_f, -10, w + 10, 10).to_itype(ly.dbu))
r = RBA::Region.new(c.shapes(li)) - cut
c.shapes(li).clear
c.shapes(li).insert(r)
ly.write($out)
puts "pull_psd: #{$cell}'s pSD ends #{$d} um short of its right edge (x = #{(w - $d.to_f).round(3)})"
