# wells.rb -- the junctions of the isolated p-wells, measured on the layout:
# each isolated p-well (nBuLay with no NWell over it, enclosed by the NWell
# ring) and each nBuLay region, with area [um^2] and perimeter [um].
# Usage: klayout -b -r scripts/wells.rb -rd gds=IN.gds -rd top=NAME -rd out=OUT
# OUT lines: "pwell AREA PERIM" (the p-well / NWell-nBuLay junction, the
# kit's dpwdnw) and "nbl AREA PERIM" (the NWell-nBuLay / substrate junction,
# the kit's ddnwpsub); a p-well that reaches the nBuLay's edge is not
# isolated and stops the script.
ly = RBA::Layout.new
ly.read($gds)
top = ly.cell($top) or raise "no cell #{$top} in #{$gds}"
nwell = RBA::Region.new(top.begin_shapes_rec(ly.layer(31, 0))).merged
nbl = RBA::Region.new(top.begin_shapes_rec(ly.layer(32, 0))).merged
raise "#{$top}: no nBuLay" if nbl.is_empty?
pw = (nbl - nwell).merged
inner = nbl.sized(-1)
dbu = ly.dbu
File.open($out + ".tmp", "w") do |f|
  pw.each do |p|
    raise "#{$top}: a p-well at #{p.bbox} reaches the nBuLay edge (not isolated)" unless RBA::Region.new(p).inside(inner).count == 1
    f.puts format("pwell %.4f %.4f", p.area * dbu * dbu, p.perimeter * dbu)
  end
  nbl.each { |p| f.puts format("nbl %.4f %.4f", p.area * dbu * dbu, p.perimeter * dbu) }
end
File.rename($out + ".tmp", $out)
