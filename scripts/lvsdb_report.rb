# lvsdb_report.rb -- print the mismatches of a KLayout LVS database.
# Usage: klayout -b -r scripts/lvsdb_report.rb -rd lvsdb=FILE
# Prints one line per circuit pair, and the unmatched nets, pins and devices;
# ends with "LVSDB MATCH" or "LVSDB MISMATCH".
lvs = RBA::LayoutVsSchematic.new
lvs.read($lvsdb)
xref = lvs.xref
ok = true
pairs = 0
xref.each_circuit_pair do |cp|
  pairs += 1
  a = cp.first ? cp.first.name : "(none)"
  b = cp.second ? cp.second.name : "(none)"
  st = cp.status.to_s
  puts "circuit #{a} / #{b}: #{st}"
  ok = false unless cp.status == RBA::NetlistCrossReference::Match || cp.status == RBA::NetlistCrossReference::MatchWithWarning
  next unless cp.first && cp.second
  # the unmatched nets, pins, devices and subcircuits of the pair
  %w(net pin device subcircuit).each do |kind|
    xref.send("each_#{kind}_pair", cp) do |p|
      next if p.status == RBA::NetlistCrossReference::Match
      puts "  #{kind} #{p.first ? p.first.expanded_name : '-'} / #{p.second ? p.second.expanded_name : '-'}: #{p.status}"
    end
  end
end
# nothing compared (an empty layout or schematic) is no match
if pairs == 0
  puts "no circuits compared"
  ok = false
end
puts(ok ? "LVSDB MATCH" : "LVSDB MISMATCH")
