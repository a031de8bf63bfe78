# read_lef.rb -- KLayout reads the technology LEF and our LEF files (the
# LEF/DEF reader, as a LEF-only layout); prints each cell it made and its
# size.  KLayout's own warnings go to the log the caller checks.
# Usage: klayout -b -r tests/lef/read_lef.rb -rd tech=TECH.lef -rd lefs="A.lef B.lef"
opt = RBA::LoadLayoutOptions.new
cfg = opt.lefdef_config
cfg.macro_resolution_mode = 1
lefs = $lefs.split
lefs.each do |f|
  ly = RBA::Layout.new
  o = RBA::LoadLayoutOptions.new
  o.lefdef_config.read_lef_with_def = false
  o.lefdef_config.lef_files = [$tech]
  ly.read(f, o)
  ly.each_cell { |c| puts "klayout: #{File.basename(f)}: cell #{c.name} #{c.dbbox}" }
end
