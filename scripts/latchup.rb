# latchup.rb -- LU.a and LU.b of the SG13G2 rules, on every portion of a
# transistor diffusion (the kit's deck checks LU.b per diffusion polygon: a
# long strip passes it when one end is near a tie).
#   LU.a: every part of a P+ Activ inside NWell within 20 um of an n+ NWell tie
#   LU.b: every part of an N+ Activ inside PWell within 20 um of a p+ PWell tie
# each measured within one well (a connected NWell, or p-well: the substrate
# or one isolated p-well), to the ties of that well.
# Usage: klayout -b -r scripts/latchup.rb -rd gds=IN.gds -rd top=NAME
# Prints one PASS/FAIL line (and the worst places).
ly = RBA::Layout.new
ly.read($gds)
top = ly.cell($top) or raise "no cell #{$top} in #{$gds}"
r = lambda { |l, d| RBA::Region.new(top.begin_shapes_rec(ly.layer(l, d))).merged }
activ = r.call(1, 0); psd = r.call(14, 0); nwell = r.call(31, 0); gat = r.call(5, 0); cont = r.call(6, 0)
chip = RBA::Region.new(top.bbox.enlarged(1000, 1000))
pwell = chip - nwell
nact = activ - psd
pact = activ & psd
ptap = (pact & pwell).interacting(cont) - gat
ntap = (nact & nwell).interacting(cont) - gat
nfet = (nact & pwell).interacting(gat)
pfet = (pact & nwell).interacting(gat)
reach = (20.0 / ly.dbu).round
bad = []
# a tie counts only for the diffusions of its own well: each row's isolated
# p-well is a well of its own, and a tie in the next row's p-well, however
# near, does not hold this one's potential
[["LU.a", pfet, ntap, nwell, "P+ Activ in NWell", "n+ NWell tie"], ["LU.b", nfet, ptap, pwell, "N+ Activ in PWell", "p+ PWell tie"]].each do |rule, fet, tie, well, what, tiename|
  well.each do |w|
    wr = RBA::Region.new(w)
    far = (fet & wr) - (tie & wr).sized(reach, reach, 2)
    far.each do |p|
      bad << "#{rule}: #{what} at #{p.bbox.to_dtype(ly.dbu)} more than 20 um from any #{tiename} of its well"
    end
  end
end
n_fet = nfet.count + pfet.count
if n_fet == 0
  puts "FAIL latchup #{$top}: no transistor diffusion found"
elsif bad.empty?
  puts "PASS latchup #{$top}: every part of #{n_fet} transistor diffusions within 20 um of a tie (LU.a, LU.b)"
else
  puts bad.first(10)
  puts "FAIL latchup #{$top}: #{bad.size} diffusion parts beyond 20 um of a tie"
end
