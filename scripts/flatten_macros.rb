# flatten_macros.rb -- a block's GDS with each ushertaper macro flattened
# into one cell (its slices' devices and wires in the macro cell itself), the
# slices' own labels dropped and the macro's pin labels kept.  KLayout's LVS
# then compares each macro as the flat circuit that its CDL flattens to: a
# slice alone is not a circuit (its NWell is tied in the tap slice beside it).
# Usage: klayout -b -r scripts/flatten_macros.rb -rd in=IN.gds -rd out=OUT.gds -rd macros=NAME,NAME
ly = RBA::Layout.new
ly.read($in)
names = $macros.split(",")
names.each do |name|
  cell = ly.cell(name) or raise "flatten_macros: no cell #{name} in #{$in}"
  # the slices' labels would become stray pins of the macro
  cell.called_cells.each do |ci|
    c = ly.cell(ci)
    ly.layer_indexes.each do |li|
      c.shapes(li).each(RBA::Shapes::STexts).to_a.each { |s| c.shapes(li).erase(s) }
    end
  end
  cell.flatten(-1, true)
end
ly.cleanup
ly.write($out)
