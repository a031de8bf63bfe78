# drop_tap.rb -- planted fault: one ut_tap instance taken out of the routed
# ut_rows block's GDS: the one whose loss leaves a logic slice farthest
# from the remaining ties of its row (end caps and other taps).
# Usage: klayout -b -r tests/rows/drop_tap.rb -rd in=IN.gds -rd top=NAME -rd out=OUT.gds
ly = RBA::Layout.new
ly.read($in)
top = ly.cell($top) or raise "no cell #{$top} in #{$in}"
kind = lambda { |i| ly.cell(i.cell_index).name }
insts = top.each_inst.to_a
row = lambda { |i| i.bbox.bottom }
cx = lambda { |i| (i.bbox.left + i.bbox.right) / 2.0 }
caps = insts.select { |i| %w[ut_capl ut_capr].include?(kind.call(i)) }
taps = insts.select { |i| kind.call(i) == "ut_tap" }
logic = insts.select { |i| kind.call(i) =~ /^ut_(inv_\d+|in|tie)$/ }
raise "no ut_tap or logic slice in #{$top}" if taps.empty? || logic.empty?
# the (logic slice, tap) pair of one row for which the slice, without that
# tap, is farthest from every other tie of its row (caps and taps)
ties = caps + taps
best = nil
logic.each do |i|
  taps.select { |t| row.call(t) == row.call(i) }.each do |t|
    rest = ties.select { |o| row.call(o) == row.call(i) && o != t }.map { |o| (cx.call(o) - cx.call(i)).abs }.min || 0
    best = [rest, i, t] if best.nil? || rest > best[0]
  end
end
raise "no tap in a row with a logic slice" unless best
rest, needy, victim = best
puts "#{kind.call(needy)} at #{needy.bbox.to_dtype(ly.dbu)} stands #{(rest * ly.dbu).round(2)} um from its row's other ties; removed ut_tap at #{victim.bbox.to_dtype(ly.dbu)}"
victim.delete
ly.write($out)
