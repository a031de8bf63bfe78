# flatten.rb -- write a flat copy of a GDS top cell (for LVS of tapless
# slices, whose wells are tied only by neighbouring tap slices).
# Usage: klayout -b -r scripts/flatten.rb -rd in=IN.gds -rd out=OUT.gds -rd top=NAME
ly = RBA::Layout.new
ly.read($in)
top = ly.cell($top) or raise "no cell #{$top} in #{$in}"
top.flatten(true)
ly.cell_by_name($top) # keep
ly.each_cell.to_a.each { |c| ly.delete_cell(c.cell_index) if c.cell_index != top.cell_index && c.parent_cells == 0 && c.name != $top }
ly.write($out)
