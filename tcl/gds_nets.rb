# KLayout batch helper for tcl/lefcheck.tcl (KLayout has no Tcl): connectivity of the drawn
# interconnect of one GDS cell, dumped as text. The check itself is in Tcl.
#   klayout -b -r tcl/gds_nets.rb -rd gds=X.gds -rd cell=TOP -rd out=X.nets
# Output lines (coordinates in database units, integers):
#   DBU dbu                           database unit in um
#   BOUNDARY llx lly urx ury          prBoundary (235/4) drawn in the top cell itself, or NONE
#   BBOX llx lly urx ury              bounding box of everything in the top cell
#   NET name                          one per extracted net (name from its labels, else $id)
#   R layer net llx lly urx ury       the net's merged shapes on layer, cut into rectangles
#   W nwell llx lly urx ury           drawn nwell (64/20), merged, cut into rectangles
# Layers: li1 67/20, met1 68/20, met2 69/20, met3 70/20, met4 71/20, met5 72/20; vias mcon 67/44,
# via1 68/44, via2 69/44, via3 70/44, via4 71/44; labels on x/5 (label) and x/16 (pin).
ly = RBA::Layout.new
ly.read($gds)
# Magic may write a cell's name with its library path in front ("/dir/NAME"): accept that
top = nil
ly.each_cell { |c| top = c if c.name == $cell }
ly.each_cell { |c| top = c if top.nil? && c.name.end_with?("/" + $cell) }
raise "no cell #{$cell} in #{$gds}" unless top
dbu = ly.dbu
f = File.open($out, "w")
f.puts "DBU #{dbu}"
bl = ly.find_layer(235, 4)
bb = RBA::Box.new
top.shapes(bl).each { |s| bb += s.bbox } if bl
f.puts(bb.empty? ? "BOUNDARY NONE" : "BOUNDARY #{bb.left} #{bb.bottom} #{bb.right} #{bb.top}")
ab = top.bbox
f.puts "BBOX #{ab.left} #{ab.bottom} #{ab.right} #{ab.top}"

l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(ly, top, []))
def lay(ly, l, d) ; ly.find_layer(l, d) || ly.layer(l, d) ; end
metals = { "li1" => 67, "met1" => 68, "met2" => 69, "met3" => 70, "met4" => 71, "met5" => 72 }
vias   = { 67 => "mcon", 68 => "via1", 69 => "via2", 70 => "via3", 71 => "via4" }
m = {}
metals.each { |n, l| m[n] = l2n.make_polygon_layer(lay(ly, l, 20), n) }
v = {}
vias.each { |l, n| v[n] = l2n.make_polygon_layer(lay(ly, l, 44), n) }
metals.each do |n, l|
  l2n.connect(m[n])
  [5, 16].each do |d|
    t = l2n.make_text_layer(lay(ly, l, d), "#{n}_t#{d}")
    l2n.connect(m[n], t)
  end
end
order = metals.keys
order.each_with_index do |n, i|
  break if i + 1 >= order.size
  vn = vias[metals[n]]
  l2n.connect(v[vn])
  l2n.connect(m[n], v[vn])
  l2n.connect(v[vn], m[order[i + 1]])
end
l2n.extract_netlist
circ = l2n.netlist.circuit_by_name(top.name) || l2n.netlist.top_circuits_each.first
circ.each_net do |net|
  name = net.name.to_s
  name = net.expanded_name if name.empty?
  name = "$#{net.cluster_id}" if name.to_s.empty?
  f.puts "NET #{name}"
  metals.each_key do |n|
    r = l2n.shapes_of_net(net, m[n], true)
    next if r.is_empty?
    r.merged.each do |p|
      p.decompose_trapezoids.each do |tp|
        b = tp.bbox
        f.puts "R #{n} #{name} #{b.left} #{b.bottom} #{b.right} #{b.top}"
      end
    end
  end
end
nw = RBA::Region.new(top.begin_shapes_rec(lay(ly, 64, 20))).merged
nw.each { |p| p.decompose_trapezoids.each { |tp| b = tp.bbox; f.puts "W nwell #{b.left} #{b.bottom} #{b.right} #{b.top}" } }
f.close
