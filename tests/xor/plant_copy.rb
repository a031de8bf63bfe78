# plant_copy.rb -- planted fault for the XOR check: a copy of the GDS with a
# kit cell added under one of our names.
# Usage: klayout -b -r tests/xor/plant_copy.rb -rd in=OURS.gds -rd kit=KIT.gds -rd cell=KITCELL -rd out=OUT.gds
ly = RBA::Layout.new; ly.read($in)
kit = RBA::Layout.new; kit.read($kit)
src = kit.cell($cell) or raise "no #{$cell} in #{$kit}"
dst = ly.create_cell("ut_planted_copy")
dst.copy_tree(src)
ly.write($out)
