# lvsdb_report.rb -- print the mismatches of a KLayout LVS database.
# Usage: klayout -b -r scripts/lvsdb_report.rb -rd lvsdb=FILE
# Prints one line per circuit pair, and the unmatched nets, pins and devices;
# ends with "LVSDB MATCH" or "LVSDB MISMATCH".
lvs = RBA::LayoutVsSchematic.new
lvs.read($lvsdb)
xref = lvs.xref
ok = true
xref.each_circuit_pair do |cp|
  a = cp.first ? cp.first.name : "(none)"
  b = cp.second ? cp.second.name : "(none)"
  st = cp.status.to_s
  puts "circuit #{a} / #{b}: #{st}"
  ok = false unless cp.status == RBA::NetlistCrossReference::Match || cp.status == RBA::NetlistCrossReference::MatchWithWarning
  next unless cp.first && cp.second
  xref.each_net_pair(cp) do |np|
    next if np.status == RBA::NetlistCrossReference::Match
    puts "  net #{np.first ? np.first.expanded_name : '-'} / #{np.second ? np.second.expanded_name : '-'}: #{np.status}"
  end
  xref.each_pin_pair(cp) do |pp|
    next if pp.status == RBA::NetlistCrossReference::Match
    puts "  pin #{pp.first ? pp.first.expanded_name : '-'} / #{pp.second ? pp.second.expanded_name : '-'}: #{pp.status}"
  end
  xref.each_device_pair(cp) do |dp|
    next if dp.status == RBA::NetlistCrossReference::Match
    puts "  device #{dp.first ? dp.first.expanded_name : '-'} / #{dp.second ? dp.second.expanded_name : '-'}: #{dp.status}"
  end
  xref.each_subcircuit_pair(cp) do |sp|
    next if sp.status == RBA::NetlistCrossReference::Match
    puts "  subcircuit #{sp.first ? sp.first.expanded_name : '-'} / #{sp.second ? sp.second.expanded_name : '-'}: #{sp.status}"
  end
end
puts(ok ? "LVSDB MATCH" : "LVSDB MISMATCH")
