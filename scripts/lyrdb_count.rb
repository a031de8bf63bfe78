# lyrdb_count.rb -- count the violations in a KLayout report database.
# Usage: klayout -b -r scripts/lyrdb_count.rb -rd rdb=FILE
# Prints one line per violated rule ("rule N") and finally "TOTAL N".
rdb = RBA::ReportDatabase.new("")
rdb.load($rdb)
total = 0
rdb.each_category do |cat|
  n = cat.num_items
  next if n == 0
  # count leaf categories only (parents include their children)
  next if cat.each_sub_category.to_a.size > 0
  puts "#{cat.name} #{n}"
  total += n
end
puts "TOTAL #{total}"
