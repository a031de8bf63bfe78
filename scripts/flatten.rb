# flatten.rb -- write a flat copy of a GDS top cell (for LVS of tapless
# slices, whose wells are tied only by neighbouring tap slices).  Keeps the
# top cell's labels only.
# Usage: klayout -b -r scripts/flatten.rb -rd in=IN.gds -rd out=OUT.gds -rd top=NAME
ly = RBA::Layout.new
ly.read($in)
top = ly.cell($top) or raise "no cell #{$top} in #{$in}"
# Texts of the slices would become top-level labels of the same name
# (every slice has an A and a Y) and short those nets in Magic's
# extraction: keep only the top cell's own texts.
ly.each_cell do |c|
  next if c.cell_index == top.cell_index
  ly.layer_indexes.each do |li|
    c.shapes(li).each.to_a.select(&:is_text?).each { |s| c.shapes(li).erase(s) }
  end
end
top.flatten(true)
ly.each_cell.to_a.each { |c| ly.delete_cell(c.cell_index) if c.cell_index != top.cell_index && c.parent_cells == 0 && c.name != $top }
ly.write($out)
