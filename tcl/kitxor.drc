# flit130 "no kit cell copied" engine (KLayout, Ruby). Driven by tcl/kitxor.tcl; run as
#   klayout -b -r tcl/kitxor.drc -rd mode=check -rd kits=KITLIST -rd leaves=LEAFLIST -rd out=RESULTS [-rd tol=0.005] [-rd work=DIR]
#   klayout -b -r tcl/kitxor.drc -rd mode=fake  -rd kitgds=GDS -rd kitcell=CELL -rd outdir=DIR -rd copies="NAME:CODE[:moved] .."
# KITLIST: lines "LIB<TAB>GDS"; every cell of every GDS is a kit cell of LIB (each file is read once).
# LEAFLIST: one leaf GDS per line. RESULTS gets machine lines, read by tcl/kitxor.tcl:
#   KIT lib cells files | KITERR lib reason | KITNOTE lib note | LEAF gds same-size-count | LEAFERR gds reason
#   EQUAL gds lib cell ORIENT[,ORIENT..] | DONE
# A kit cell is "same size" as the leaf when, in one of the 8 orientations, one of the leaf's
# reference boxes (cell bbox, prBoundary 235/4 or 236/0, bbox of the compared layers) has the
# size of one of the kit cell's reference boxes within tol (um). For each such pair the kit
# cell is flattened, oriented, its box aligned on the leaf's box (lower left), and the merged
# layers diff, tap, poly, li1, met1 are XORed; "equal" = every XOR empty (and something drawn).
# The extra reference boxes only add candidate alignments: they can find more, never fewer.

module KitXor
  LAYERS = [[65, 20, "diff"], [65, 44, "tap"], [66, 20, "poly"], [67, 20, "li1"], [68, 20, "met1"]]
  BOUNDARIES = [[235, 4], [236, 0]]
  # Trans codes 0..7 -> name of the transformation applied to the kit cell to give the leaf
  ORIENT = ["R0", "R90", "R180", "R270", "MX", "MXR90", "MY", "MYR90"]
  DBU = 0.001

  # orientation code 0..7: rotation (code % 4) x 90 degrees, after a mirror at the x axis for 4..7
  def self.orient(code)
    RBA::Trans.new(code % 4, code >= 4, 0, 0)
  end

  # reference boxes (in DBU units) of a cell: [kind, RBA::Box]
  def self.ref_boxes(ly, cell)
    mag = ly.dbu / DBU
    t = RBA::ICplxTrans.new(mag)
    boxes = []
    boxes << ["bbox", cell.bbox] unless cell.bbox.empty?
    BOUNDARIES.each do |l, d|
      li = ly.find_layer(l, d)
      next unless li
      b = cell.bbox_per_layer(li)
      boxes << ["bnd#{l}/#{d}", b] unless b.empty?
    end
    lb = RBA::Box.new
    LAYERS.each do |l, d, _|
      li = ly.find_layer(l, d)
      lb += cell.bbox_per_layer(li) if li
    end
    boxes << ["layers", lb] unless lb.empty?
    boxes.map { |k, b| [k, b.transformed(t)] }
  end

  # merged flat regions of the compared layers (DBU units)
  def self.regions(ly, cell)
    t = RBA::ICplxTrans.new(ly.dbu / DBU)
    LAYERS.map do |l, d, _|
      li = ly.find_layer(l, d)
      r = li ? RBA::Region.new(cell.begin_shapes_rec(li)) : RBA::Region.new
      r.transformed(t).merged
    end
  end

  # A kit GDS that KLayout refuses is repaired only for one known, well-defined stream defect:
  # a structure header (BGNSTR + STRNAME) directly followed by another BGNSTR, i.e. an opened
  # structure that was never closed and holds nothing (upstream sky130_fd_bd_sram has one).
  # The orphan header is dropped and the result read from the work dir; anything else stays an error.
  def self.read_kit(f, work)
    ly = RBA::Layout.new
    begin
      ly.read(f)
      return [ly, nil]
    rescue => e
      first = e.to_s.gsub(/\s+/, " ")[0, 160]
      d = File.binread(f)
      recs = []
      p = 0
      while p + 4 <= d.size
        len, typ = d[p, 4].unpack("nn")
        raise "#{first} (stream not repairable)" if len < 4 || p + len > d.size
        recs << [p, len, typ]
        p += len
      end
      keep = []
      dropped = 0
      i = 0
      while i < recs.size
        if recs[i][2] == 0x0502 && recs[i + 1] && recs[i + 1][2] == 0x0606 && recs[i + 2] && recs[i + 2][2] == 0x0502
          dropped += 1
          i += 2
          next
        end
        keep << d[recs[i][0], recs[i][1]]
        i += 1
      end
      raise "#{first} (stream not repairable)" if dropped == 0
      Dir.mkdir(work) unless File.directory?(work)
      g = File.join(work, File.basename(f))
      File.binwrite(g, keep.join)
      ly = RBA::Layout.new
      ly.read(g)
      return [ly, "#{File.basename(f)}: #{dropped} unclosed empty structure header(s) dropped before reading"]
    end
  end

  def self.check(kits, leaves, out, tol_um, work)
    tol = (tol_um / DBU).round
    res = File.open(out, "w")
    say = lambda { |s| res.puts(s); res.flush }

    # ---- leaves first (cheap), so a kit scan compares against all of them in one pass
    lv = []
    leaves.each do |g|
      begin
        raise "no such file" unless File.file?(g)
        ly = RBA::Layout.new
        ly.read(g)
        tops = ly.top_cells
        raise "no cell in file" if tops.empty?
        name = File.basename(g).sub(/\.gds$/i, "")
        top = tops.find { |c| c.name.split("/").last == name } || (tops.size == 1 ? tops[0] : nil)
        raise "#{tops.size} top cells, none named #{name}" unless top
        regs = regions(ly, top)
        raise "none of diff/tap/poly/li1/met1 drawn: nothing to compare" if regs.all?(&:is_empty?)
        lv << { gds: g, boxes: ref_boxes(ly, top), regs: regs, same: {}, equal: {} }
      rescue => e
        say.call("LEAFERR #{g} #{e.to_s.gsub(/\s+/, ' ')}")
      end
    end

    # ---- kit libraries: every file read once, every cell compared with every leaf
    bylib = {}
    kits.each { |lib, f| (bylib[lib] ||= []) << f }
    bylib.each do |lib, files|
      ncells = 0
      nfiles = 0
      errs = []
      notes = []
      files.each do |f|
        begin
          ly, note = read_kit(f, File.join(work, "repaired"))
          notes << note if note
        rescue => e
          errs << "#{File.basename(f)}: #{e.to_s.gsub(/\s+/, ' ')[0, 240]}"
          next
        end
        nfiles += 1
        ly.each_cell do |kc|
          ncells += 1
          kboxes = nil
          kregs = nil
          lv.each do |leaf|
            leaf[:boxes].each do |_, lb|
              kboxes ||= ref_boxes(ly, kc)
              kboxes.each do |_, kb|
                8.times do |code|
                  tr = KitXor.orient(code)
                  tb = kb.transformed(tr)
                  next if (tb.width - lb.width).abs > tol || (tb.height - lb.height).abs > tol
                  key = "#{lib}\t#{kc.name}"
                  leaf[:same][key] = true
                  kregs ||= regions(ly, kc)
                  next if kregs.all?(&:is_empty?)
                  shift = RBA::Trans.new(lb.p1 - tb.p1)
                  full = shift * tr
                  eq = true
                  kregs.each_with_index do |kr, i|
                    unless (kr.transformed(full) ^ leaf[:regs][i]).is_empty?
                      eq = false
                      break
                    end
                  end
                  (leaf[:equal][key] ||= []) << ORIENT[code] if eq
                end
              end
            end
          end
        end
      end
      errs.each { |e| say.call("KITERR #{lib} unreadable #{e}") }
      notes.each { |n| say.call("KITNOTE #{lib} repaired #{n}") }
      say.call("KIT #{lib} #{ncells} #{nfiles}")
    end

    lv.each do |leaf|
      say.call("LEAF #{leaf[:gds]} #{leaf[:same].size}")
      leaf[:equal].each do |key, ors|
        lib, cell = key.split("\t")
        say.call("EQUAL #{leaf[:gds]} #{lib} #{cell} #{ors.uniq.join(',')}")
      end
    end
    say.call("DONE")
    res.close
  end

  # copies of one kit cell for the self-test, written as OUTDIR/NAME.gds (build/, never committed).
  # copies: "NAME:CODE[:moved] ..." with CODE the orientation 0..7 (see orient); ":moved" moves
  # one poly shape by 10 nm (a near-copy control that must not be "equal").
  def self.fake(kitgds, kitcell, outdir, copies)
    src = RBA::Layout.new
    src.read(kitgds)
    sc = src.cell(kitcell) or raise "kit cell #{kitcell} not in #{kitgds}"
    copies.split.each do |spec|
      name, code, moved = spec.split(":")
      ly = RBA::Layout.new
      ly.dbu = src.dbu
      c = ly.create_cell(name)
      c.copy_tree(sc)
      c.flatten(true)
      c.transform(orient(code.to_i))
      if moved
        li = ly.find_layer(66, 20) or raise "kit cell has no poly"
        s = c.shapes(li).each.first or raise "kit cell has no poly shape"
        s.transform(RBA::Trans.new(0, 10))
      end
      ly.write(File.join(outdir, "#{name}.gds"))
    end
  end
end

mode = $mode || "check"
if mode == "check"
  kits = File.readlines($kits).map(&:chomp).reject(&:empty?).map { |l| l.split("\t", 2) }
  leaves = File.readlines($leaves).map(&:chomp).reject(&:empty?)
  KitXor.check(kits, leaves, $out, ($tol || "0.005").to_f, $work || File.dirname($out))
elsif mode == "fake"
  KitXor.fake($kitgds, $kitcell, $outdir, $copies)
else
  raise "kitxor.drc: unknown mode #{mode}"
end
