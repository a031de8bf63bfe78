# drop_tap.rb -- planted fault: body-bias taps taken out of the routed
# ut_rows block's GDS.  One tap when there is one whose loss leaves a logic
# slice more than 20 um from every other tie of its row (end caps and
# taps); where the placement left every single tap redundant (the rows at
# the region's edge get taps at half the pitch), all the taps of the row of
# the logic slice that stands farthest from its row's end caps.
# Usage: klayout -b -r tests/rows/drop_tap.rb -rd in=IN.gds -rd top=NAME -rd out=OUT.gds
ly = RBA::Layout.new
ly.read($in)
top = ly.cell($top) or raise "no cell #{$top} in #{$in}"
kind = lambda { |i| ly.cell(i.cell_index).name }
insts = top.each_inst.to_a
row = lambda { |i| i.bbox.bottom }
cx = lambda { |i| (i.bbox.left + i.bbox.right) / 2.0 }
um = lambda { |d| (d * ly.dbu).round(2) }
caps = insts.select { |i| %w[ut_capl ut_capr].include?(kind.call(i)) }
taps = insts.select { |i| kind.call(i) == "ut_tap" }
logic = insts.select { |i| kind.call(i) =~ /^ut_(inv_\d+|in|tie)$/ }
raise "no ut_tap or logic slice in #{$top}" if taps.empty? || logic.empty?
same = lambda { |list, i| list.select { |o| row.call(o) == row.call(i) } }
near = lambda { |list, i| list.map { |o| (cx.call(o) - cx.call(i)).abs }.min || 0 }
# the (logic slice, tap) pair of one row that leaves the slice farthest
# from the row's other ties
best = nil
logic.each do |i|
  same.call(taps, i).each do |t|
    rest = near.call(same.call(caps + taps, i) - [t], i)
    best = [rest, i, t] if best.nil? || rest > best[0]
  end
end
if best && best[0] * ly.dbu > 20.5
  rest, needy, victim = best
  puts "#{kind.call(needy)} at #{needy.bbox.to_dtype(ly.dbu)} stands #{um.call(rest)} um from its row's other ties; removed ut_tap at #{victim.bbox.to_dtype(ly.dbu)}"
  victims = [victim]
else
  needy = logic.max_by { |i| [near.call(same.call(caps, i), i), -row.call(i)] }
  victims = same.call(taps, needy)
  raise "no tap in the row of #{kind.call(needy)}" if victims.empty?
  puts "no single tap is needed (the best leaves #{um.call(best ? best[0] : 0)} um); #{kind.call(needy)} at #{needy.bbox.to_dtype(ly.dbu)} stands #{um.call(near.call(same.call(caps, needy), needy))} um from its row's end caps; removed its row's #{victims.size} taps"
end
victims.each(&:delete)
ly.write($out)
