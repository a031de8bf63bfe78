# picture.rb -- a PNG of a GDS cell, drawn by KLayout in batch with the kit's layer colours.
# Usage: klayout -zz -r scripts/picture.rb -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp [-rd cell=NAME]
lv = RBA::LayoutView.new
lv.load_layout($gds, 0)
lv.load_layer_props($lyp)
if $cell
  ly = lv.cellview(0).layout
  c = ly.cell($cell) or raise "no cell #{$cell}"
  lv.select_cell(c.cell_index, 0)
end
lv.max_hier
lv.zoom_fit
lv.save_image($png, 1200, 900)
