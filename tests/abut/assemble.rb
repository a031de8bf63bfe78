# assemble.rb -- slices abutted by KLayout from each slice's own GDS (no
# Magic in between): the layout a placer makes.  Two arrays:
#   pairs:  every ordered pair (a|b) of the row slices, each in its own row
#           segment capl a b capr, a row per a; rows stacked as a placer
#           stacks them, odd rows mirrored about their bottom edge (MX), so
#           every pair is seen in both row orientations (the array is built
#           twice, the second time starting with a mirrored row)
#   mixed:  ROWS rows of random slices (Ruby's Random, seed SEED), each row
#           capl .. capr with a ut_tap wherever the last tie is about to be
#           farther than the latch-up reach (tap_reach from the template:
#           taps at the legal maximum), odd rows mirrored
# Usage: klayout -b -r tests/abut/assemble.rb -rd gdsdir=DIR -rd kind=pairs|mixed
#          -rd out=OUT.gds -rd height=3.78 -rd reach=19.95 [-rd seed=1 -rd rows=8 -rd width=60]
cells = %w(ut_inv_1 ut_inv_2 ut_inv_3 ut_inv_4 ut_inv_6 ut_inv_8 ut_inv_12 ut_inv_16 ut_in ut_tap ut_fill ut_tie)
h = $height.to_f
ly = RBA::Layout.new
ly.dbu = 0.001
top = ly.create_cell($kind)
width = {}
(cells + %w(ut_capl ut_capr)).each do |c|
  src = RBA::Layout.new
  src.read(File.join($gdsdir, "#{c}.gds"))
  s = src.cell(c) or raise "no cell #{c} in #{$gdsdir}/#{c}.gds"
  t = ly.create_cell(c)
  t.copy_tree(s)
  pb = src.find_layer(189, 4) or raise "#{c}: no boundary 189/4"
  width[c] = s.dbbox_per_layer(pb).width
end
# place a row of cells at row index r (odd rows mirrored about their bottom
# edge, as rows flip in a block), starting at x0 [um]; returns the end x
def place_row(ly, top, width, names, r, x0, h, flip)
  x = x0
  mirrored = (r % 2 == 1) ^ flip
  names.each do |c|
    t = if mirrored
          RBA::DCplxTrans.new(1.0, 0.0, true, RBA::DVector.new(x, (r + 1) * h))
        else
          RBA::DCplxTrans.new(1.0, 0.0, false, RBA::DVector.new(x, r * h))
        end
    top.insert(RBA::DCellInstArray.new(ly.cell(c).cell_index, t))
    x += width[c]
  end
  x
end
rowcells = cells
if $kind == "pairs"
  r = 0
  [false, true].each do |flip|
    rowcells.each do |a|
      x = 0.0
      rowcells.each do |b|
        x = place_row(ly, top, width, ["ut_capl", a, b, "ut_capr"], r, x, h, flip)
      end
      r += 1
    end
    # a row of fill between the halves: every row after it flips, so each
    # pair is seen mirrored too
    if !flip
      place_row(ly, top, width, ["ut_capl"] + ["ut_fill"] * 8 + ["ut_capr"], r, 0.0, h, flip)
      r += 1
    end
  end
  puts "assemble: #{rowcells.size ** 2} ordered pairs in both row orientations, #{r} rows"
else
  rng = Random.new(($seed || "1").to_i)
  rows = ($rows || "8").to_i
  want = ($width || "60").to_f
  reach = $reach.to_f
  logic = rowcells - ["ut_tap"]
  rows.times do |r|
    names = ["ut_capl"]
    x = width["ut_capl"]
    last_tie = 0.0   # the end cap's tie
    while x < want
      c = logic[rng.rand(logic.size)]
      # a tap when the next slice's far edge would be beyond the reach of
      # the last tie (a tap in the middle serves both sides)
      if x + width[c] - last_tie > reach
        names << "ut_tap"
        last_tie = x + width["ut_tap"] / 2.0
        x += width["ut_tap"]
      end
      names << c
      x += width[c]
    end
    names << "ut_capr"
    place_row(ly, top, width, names, r, 0.0, h, false)
  end
  puts "assemble: #{rows} random rows of about #{want} um (seed #{$seed || 1}), taps at the latch-up reach #{reach} um"
end
ly.write($out)
