# damage.rb -- make a damaged copy of a GDS for the checks that must fail.
# Usage: klayout -b -r scripts/damage.rb -rd in=IN.gds -rd out=OUT.gds -rd op=OP
#   op=drop:L/D              remove every shape of layer L/D (all cells)
#   op=drop:L/D:x0,y0,x1,y1  remove the shapes of L/D that touch the box (um, top-cell coordinates, flat)
#   op=add:L/D:x0,y0,x1,y1   add a rectangle on L/D (um) in the top cell
#   several ops joined by ';' are applied in turn
# The top cell is flattened first, so the damage hits one place only.
ly = RBA::Layout.new
ly.read($in)
top = ly.top_cells.max_by { |c| c.bbox.area }
top.flatten(true)
$op.split(";").each do |one|
  kind, ld, box = one.split(":")
  l, d = ld.split("/").map(&:to_i)
  li = ly.layer(l, d)
  dbox = box ? RBA::DBox.new(*box.split(",").map(&:to_f)) : nil
  case kind
  when "drop"
    if dbox
      b = dbox.to_itype(ly.dbu)
      n = 0
      top.shapes(li).each_overlapping(b).to_a.each { |s| top.shapes(li).erase(s); n += 1 }
      raise "damage: no shape of #{ld} touches #{box}" if n == 0
    else
      raise "damage: layer #{ld} is empty" if top.shapes(li).is_empty?
      top.shapes(li).clear
    end
  when "add"
    top.shapes(li).insert(dbox)
  else
    raise "damage: unknown op #{one}"
  end
end
ly.write($out)
