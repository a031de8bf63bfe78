# boundary.rb -- each LEF MACRO against its own drawing: SIZE equals the
# cell's boundary (prBoundary, 189/4) at the origin, and every pin rectangle
# of the LEF is a pin shape (datatype 2) of the same layer in the GDS.
# Usage: klayout -b -r tests/lef/boundary.rb -rd lef=LIB.lef -rd gdsdir=DIR
#   (DIR/NAME.gds per macro).  One line per finding, then one PASS/FAIL line.
layers = { "Metal1" => 8, "Metal2" => 10, "Metal3" => 30, "Metal4" => 50, "Metal5" => 67 }
text = File.read($lef)
bad = 0
n = 0
text.scan(/^MACRO (\S+)\n(.*?)^END \1\n/m).each do |name, body|
  n += 1
  gds = File.join($gdsdir, "#{name}.gds")
  unless File.exist?(gds)
    puts "  #{name}: no #{gds}"; bad += 1; next
  end
  ly = RBA::Layout.new
  ly.read(gds)
  top = ly.cell(name)
  unless top
    puts "  #{name}: no cell #{name} in #{gds}"; bad += 1; next
  end
  pb = ly.find_layer(189, 4)
  bbox = pb ? top.dbbox_per_layer(pb) : RBA::DBox.new
  sz = body.match(/SIZE ([0-9.]+) BY ([0-9.]+) ;/)
  org = body.match(/ORIGIN ([-0-9.]+) ([-0-9.]+) ;/)
  if bbox.empty?
    puts "  #{name}: no prBoundary (189/4) drawn"; bad += 1
  elsif !sz
    puts "  #{name}: no SIZE"; bad += 1
  else
    w = sz[1].to_f; h = sz[2].to_f
    ox = org ? org[1].to_f : 0.0; oy = org ? org[2].to_f : 0.0
    want = RBA::DBox.new(-ox, -oy, w - ox, h - oy)
    if (bbox.left - want.left).abs > 1e-4 || (bbox.bottom - want.bottom).abs > 1e-4 ||
       (bbox.right - want.right).abs > 1e-4 || (bbox.top - want.top).abs > 1e-4
      puts "  #{name}: LEF SIZE #{w} x #{h} but the drawn boundary is #{bbox}"; bad += 1
    end
  end
  body.scan(/^  PIN (\S+)\n(.*?)^  END \1\n/m).each do |pin, pbody|
    layer = nil
    pbody.each_line do |l|
      if (m = l.match(/LAYER (\S+) ;/)) then layer = m[1] end
      if (m = l.match(/RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;/))
        next unless layers[layer]
        r = RBA::DBox.new(m[1].to_f, m[2].to_f, m[3].to_f, m[4].to_f)
        li = ly.find_layer(layers[layer], 2)
        region = li ? RBA::Region.new(top.begin_shapes_rec(li)) : RBA::Region.new
        want = RBA::Region.new(r.to_itype(ly.dbu))
        unless (want - region).is_empty?
          puts "  #{name}/#{pin}: LEF #{layer} #{r} is not a drawn pin shape"; bad += 1
        end
      end
    end
  end
end
if n == 0
  puts "FAIL lef-boundary: no MACRO in #{$lef}"
elsif bad > 0
  puts "FAIL lef-boundary: #{bad} findings in #{n} macros"
else
  puts "PASS lef-boundary: #{n} macros: SIZE equals the drawn boundary, every LEF pin rectangle a drawn pin shape"
end
