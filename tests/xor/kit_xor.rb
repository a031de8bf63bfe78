# kit_xor.rb -- no cell of ours equals a kit cell.
# Usage: klayout -b -r tests/xor/kit_xor.rb -rd ours=OURS.gds -rd kit=KIT.gds [-rd prefix=ut_]
# For every cell of OURS whose name starts with PREFIX and every cell of KIT:
# the XOR of Activ (1/0), GatPoly (5/0) and Metal1 (8/0), each cell flattened
# at its own origin.  A pair with all three XORs empty is a copy.  One
# PASS/FAIL line.
prefix = $prefix || "ut_"
layers = [[1, 0, "Activ"], [5, 0, "GatPoly"], [8, 0, "Metal1"]]
def flat_regions(ly, cell, layers)
  layers.map do |l, d, _|
    li = ly.find_layer(l, d)
    li ? RBA::Region.new(cell.begin_shapes_rec(li)).merged : RBA::Region.new
  end
end
ours = RBA::Layout.new; ours.read($ours)
kit = RBA::Layout.new; kit.read($kit)
raise "database units differ" if (ours.dbu - kit.dbu).abs > 1e-9
kit_regions = {}
kit.each_cell { |c| kit_regions[c.name] = flat_regions(kit, c, layers) unless c.name =~ /\$/ }
n = 0
copies = []
ours.each_cell do |c|
  next unless c.name.start_with?(prefix)
  n += 1
  mine = flat_regions(ours, c, layers)
  kit_regions.each do |kname, kr|
    same = (0...layers.size).all? { |i| (mine[i] ^ kr[i]).is_empty? }
    copies << "#{c.name} = #{kname}" if same
  end
end
if n == 0
  puts "FAIL xor: no cell named #{prefix}* in #{$ours}"
elsif copies.empty?
  puts "PASS xor: #{n} cells of ours against #{kit_regions.size} kit cells (Activ, GatPoly, Metal1): no copies"
else
  puts copies.join("\n")
  puts "FAIL xor: #{copies.size} of our cells equal a kit cell"
end
