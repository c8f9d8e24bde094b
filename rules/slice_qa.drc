# Slice QA deck

verbose(false)
load(File.join(File.dirname(File.expand_path(__FILE__)), "deck_common.rb"))

# Stated values from the driver
names = %w[site_width height rail_width pin_offset pin_pitch pin_width pin_min_length vddl_y vddl_width
           nwell_lower nwell_overhang ptap_top psd_enclosure psd_inset island_supply island_well island_ring
           island_implant island_band_end island_ptap_end island_ptap_start island_slice_end ring_width]
DeckCommon.require_values("slice_qa.drc", names)
number = lambda { |name, text| DeckCommon.number("slice_qa.drc", name, text) }
positive = lambda { |name| DeckCommon.positive("slice_qa.drc", name, eval("$#{name}")) }
box_of = lambda do |name|
  parts = eval("$#{name}").to_s.split(",")
  parts.size == 4 || raise("slice_qa.drc: -rd #{name} is not a box x0,y0,x1,y1")
  values = parts.map { |part| number.call(name, part.strip) }
  (values[2] > values[0] && values[3] > values[1]) || raise("slice_qa.drc: -rd #{name} is an empty box")
  values
end
stated = {}
%w[site_width height rail_width pin_pitch pin_width pin_min_length vddl_y vddl_width nwell_lower
   nwell_overhang ptap_top psd_enclosure psd_inset island_ptap_start island_slice_end ring_width].each do |name|
  stated[name] = positive.call(name)
end
stated["pin_offset"] = number.call("pin_offset", $pin_offset)
%w[island_band_end island_ptap_end].each { |name| stated[name] = number.call(name, eval("$#{name}")) }
%w[island_well island_ring island_implant].each { |name| stated[name] = box_of.call(name) }
supply = $island_supply.to_s.strip
slice_heights = DeckCommon.slice_heights("slice_qa.drc")

# Read the layout
layout, tops = DeckCommon.read_layout("slice_qa.drc")
dbu_um = layout.dbu
dbu = lambda { |value| (value / dbu_um).round }
um = lambda { |value| (value * dbu_um).round(4) }
s = stated.transform_values { |value| value.is_a?(Array) ? value.map { |v| dbu.call(v) } : dbu.call(value) }

# Layers
layer = lambda do |number, datatype|
  layout.find_layer(number, datatype) || layout.insert_layer(RBA::LayerInfo.new(number, datatype))
end
boundary_layer = layer.call(189, 4)
layers = {
  "Activ" => layer.call(1, 0), "Metal1" => layer.call(8, 0), "Metal1.pin" => layer.call(8, 2),
  "Metal1.text" => layer.call(8, 25), "Metal2.pin" => layer.call(10, 2), "Metal2.text" => layer.call(10, 25),
  "pSD" => layer.call(14, 0), "Metal3" => layer.call(30, 0), "Metal3.text" => layer.call(30, 25),
  "NWell" => layer.call(31, 0)
}

# Slices are the cells whose own prBoundary has a slice's height, and every other outline is noted once
cells = []
listed = {}
tops.each do |top|
  ([top.cell_index] + top.called_cells).each do |index|
    next if listed[index]
    listed[index] = true
    cells << index
  end
end
heights = slice_heights.map { |value| dbu.call(value) }
outlined = lambda { |index| !layout.cell(index).shapes(boundary_layer).is_empty? }
slice_of = {}
slice = lambda do |index|
  slice_of.fetch(index) { slice_of[index] = DeckCommon.slice?(layout, layout.cell(index), heights) }
end
slices = cells.select { |index| slice.call(index) }
is_slice = slices.to_h { |index| [index, true] }
tops.each do |top|
  next if outlined.call(top.cell_index) || top.called_cells.any? { |index| outlined.call(index) }
  raise "slice_qa.drc: #{top.name} in #{$input} holds no slice, because no cell of it has a prBoundary (189/4)"
end
others = cells.select { |index| outlined.call(index) && !slice.call(index) }.sort_by { |index| layout.cell(index).name }
tall = lambda { |value| format("%g", um.call(value)) }
notes = others.map do |index|
  cell = layout.cell(index)
  drawn = DeckCommon.outline_heights(layout, cell).reject { |value| value.between?(*heights) }.uniq.sort
  "#{cell.name}: not judged as a slice, because its prBoundary is #{drawn.map(&tall).join(' and ')} um tall " \
    "and a slice's is #{tall.call(heights[0])} to #{tall.call(heights[1])} um"
end

# Report database, one category for each rule and one subcategory for each kind of finding
database = DeckCommon::Report.new("slice_qa", "slice_qa.drc", layout, tops.first, {
  "SQ.outline" => "prBoundary is one rectangle with its origin at (0, 0)",
  "SQ.width" => "slice width is a multiple of the site width, #{stated['site_width']} um",
  "SQ.height" => "slice height is #{stated['height']} um",
  "SQ.rail" => "VSS and VDD rails on Metal1, #{stated['rail_width']} um wide, centred on y = 0 and on the height, over the whole width",
  "SQ.pin" => "Metal2 pins labelled, #{stated['pin_width']} um wide, at least #{stated['pin_min_length']} um long, on x = #{stated['pin_offset']} + k * #{stated['pin_pitch']} um",
  "SQ.metal3" => "Metal3 only as the VDDL track, #{stated['vddl_width']} um wide, centred at y = #{stated['vddl_y']} um",
  "SQ.nwell" => "NWell band from y = #{stated['nwell_lower']} um, overhanging the slice by #{stated['nwell_overhang']} um",
  "SQ.psd" => "pSD edges lie #{stated['psd_enclosure']} um outside the ptap1 Activ, #{stated['psd_inset']} um inside the hole of an ntap1 ring, or on the pSD row under the ptap rings",
  "SQ.island" => "the one exception to the band: an island on #{supply} as the boxes of [island] state it",
  "SQ.place" => "slices placed on the #{stated['site_width']} um pitch and on rows of #{stated['height']} um, in no rotation"
})

# Shapes of a cell with its subtree, and its labels on a text layer
region_of = lambda { |cell, name| RBA::Region.new(cell.begin_shapes_rec(layers[name])).merged }
labels_of = lambda do |cell, name|
  found = []
  shapes = cell.begin_shapes_rec(layers[name])
  until shapes.at_end?
    shape = shapes.shape
    if shape.is_text?
      text = shape.text.transformed(shapes.trans)
      found << [text.string, RBA::Point.new(text.trans.disp.x, text.trans.disp.y)]
    end
    shapes.next
  end
  found
end

# Look up items by their boxes in square bins, so that a search visits only the items near what it looks for.
# Every item that a search visits is counted, and the count per finding must stay flat however many findings
# the cell gives.
searched = 0
bin = s["height"]
bins_of = lambda do |box|
  box.left.div(bin).upto(box.right.div(bin)).flat_map do |column|
    box.bottom.div(bin).upto(box.top.div(bin)).map { |row| [column, row] }
  end
end
index_of = lambda do |boxes|
  found = Hash.new { |hash, key| hash[key] = [] }
  boxes.each_with_index { |box, order| bins_of.call(box).each { |key| found[key] << order } }
  found
end
near = lambda do |index, box|
  orders = bins_of.call(box).flat_map { |key| index.fetch(key, []) }.uniq.sort
  searched += orders.size
  orders
end

# Labels of a text layer with a lookup by box
label_index = lambda do |found|
  [found, index_of.call(found.map { |_, point| RBA::Box.new(point, point) })]
end
labels_in = lambda do |labels, polygon|
  found, index = labels
  near.call(index, polygon.bbox).map { |order| found[order] }.select { |_, point| polygon.inside?(point) }
end

# Distance from a value to the nearest point of a grid, signed
grid_offset = lambda do |value, pitch, offset = 0|
  steps = ((value - offset).to_f / pitch).round
  value - offset - steps * pitch
end

counts = { "cells" => 0, "slices" => 0, "placements" => 0 }

slices.each do |index|
  cell = layout.cell(index)
  counts["cells"] += 1
  counts["slices"] += 1

  # Outline
  outline = RBA::Region.new(cell.shapes(boundary_layer)).merged
  box = outline.bbox
  unless outline.count == 1 && outline.is_box?
    database.item(cell, "SQ.outline", "shape", box, "prBoundary is #{outline.count} shapes, not one rectangle")
  end
  if box.left != 0 || box.bottom != 0
    database.item(cell, "SQ.outline", "origin", box,
                     "prBoundary starts at (#{um.call(box.left)}, #{um.call(box.bottom)}), not at (0, 0)")
  end
  width = box.width
  off = grid_offset.call(width, s["site_width"])
  if off != 0
    database.item(cell, "SQ.width", "prBoundary", box,
                     "width #{um.call(width)} um is #{um.call(off)} um off a multiple of #{stated['site_width']} um", um.call(width))
  end
  if box.height != s["height"]
    database.item(cell, "SQ.height", "prBoundary", box,
                     "height #{um.call(box.height)} um, stated #{stated['height']} um", um.call(box.height))
  end
  left, right = box.left, box.right

  # Rails: the Metal1 pins that carry the supply's label, judged against the stated height
  metal1 = region_of.call(cell, "Metal1")
  rail_pins = region_of.call(cell, "Metal1.pin")
  rail_labels = label_index.call(labels_of.call(cell, "Metal1.text"))
  [["VSS", 0], ["VDD", s["height"]]].each do |net, centre|
    rails = rail_pins.each.select do |pin|
      labels_in.call(rail_labels, pin).any? { |text, _| text == net }
    end
    if rails.empty?
      database.item(cell, "SQ.rail", "#{net} missing", RBA::Edge.new(left, centre, right, centre),
                       "no Metal1 pin labelled #{net} on this slice")
      next
    end
    rails.each do |rail|
      rail_box = rail.bbox
      unless rail.is_box?
        database.item(cell, "SQ.rail", "#{net} shape", rail, "#{net} rail is not a rectangle")
      end
      if rail_box.height != s["rail_width"]
        database.item(cell, "SQ.rail", "#{net} width", rail,
                         "#{net} rail is #{um.call(rail_box.height)} um wide, stated #{stated['rail_width']} um",
                         um.call(rail_box.height))
      end
      shift = (rail_box.bottom + rail_box.top) / 2.0 - centre
      if shift != 0
        database.item(cell, "SQ.rail", "#{net} centre", rail,
                         "#{net} rail centre lies #{um.call(shift)} um from y = #{um.call(centre)} um", um.call(shift))
      end
    end

    # The rail's Metal1 must run along its centre line over the whole width
    line = RBA::Edges.new(RBA::Edge.new(left, centre, right, centre))
    covered = RBA::Region.new
    rails.each { |rail| covered.insert(rail) }
    line.outside_part(covered & metal1).merged.each do |gap|
      database.item(cell, "SQ.rail", "#{net} length", gap,
                       "#{net} rail leaves #{um.call(gap.length)} um of the slice's width uncovered", um.call(gap.length))
    end
  end

  # Signal pins on Metal2 tracks, labelled, of the stated width and length
  pin_labels = label_index.call(labels_of.call(cell, "Metal2.text"))
  region_of.call(cell, "Metal2.pin").each do |pin|
    pin_box = pin.bbox
    named = labels_in.call(pin_labels, pin).map(&:first).uniq
    name = named.empty? ? "unlabelled pin" : "pin #{named.join('/')}"
    if named.empty?
      database.item(cell, "SQ.pin", "label", pin, "Metal2 pin without a label on Metal2 text (10/25)")
    end
    centre2 = pin_box.left + pin_box.right
    shift = grid_offset.call(centre2, 2 * s["pin_pitch"], 2 * s["pin_offset"] + 2 * left) / 2.0
    if shift != 0
      database.item(cell, "SQ.pin", "track", pin,
                       "#{name} centre lies #{um.call(shift)} um off its track (#{stated['pin_offset']} + k * #{stated['pin_pitch']} um)",
                       um.call(shift))
    end
    if pin_box.width != s["pin_width"]
      database.item(cell, "SQ.pin", "width", pin,
                       "#{name} is #{um.call(pin_box.width)} um wide, stated #{stated['pin_width']} um", um.call(pin_box.width))
    end
    if pin_box.height < s["pin_min_length"]
      database.item(cell, "SQ.pin", "length", pin,
                       "#{name} is #{um.call(pin_box.height)} um long, at least #{stated['pin_min_length']} um",
                       um.call(pin_box.height))
    end
  end

  # Metal3 only as the VDDL track
  region_of.call(cell, "Metal3").each do |shape|
    shape_box = shape.bbox
    crosses = shape_box.bottom < s["vddl_y"] && shape_box.top > s["vddl_y"]
    shift = (shape_box.bottom + shape_box.top) / 2.0 - s["vddl_y"]
    if !shape.is_box? || !crosses
      database.item(cell, "SQ.metal3", "stray", shape,
                       "Metal3 that is not the VDDL track, its middle #{um.call(shift)} um from y = #{stated['vddl_y']} um",
                       um.call(shift))
      next
    end
    if shift != 0
      database.item(cell, "SQ.metal3", "track", shape,
                       "VDDL track centre lies #{um.call(shift)} um from y = #{stated['vddl_y']} um", um.call(shift))
    end
    if shape_box.height != s["vddl_width"]
      database.item(cell, "SQ.metal3", "width", shape,
                       "VDDL track is #{um.call(shape_box.height)} um wide, stated #{stated['vddl_width']} um",
                       um.call(shape_box.height))
    end
  end

  # Island: an NWell wholly below the band, in a slice that carries the island's supply on Metal3
  nwell = region_of.call(cell, "NWell")
  activ = region_of.call(cell, "Activ")
  psd = region_of.call(cell, "pSD")
  wells = nwell.each.to_a
  islands = wells.select { |polygon| polygon.bbox.top <= s["nwell_lower"] }
  band_right = right + s["nwell_overhang"]
  unless islands.empty?
    island = islands.min_by { |polygon| polygon.bbox.left }
    well = island.bbox
    x0 = well.left
    relative = lambda { |b| [b.left - x0, b.bottom, b.right - x0, b.top] }
    stated_box = lambda { |values| RBA::Box.new(values[0] + x0, values[1], values[2] + x0, values[3]) }
    compare = lambda do |kind, drawn, values|
      if drawn.nil?
        database.item(cell, "SQ.island", kind, stated_box.call(values), "the island has no #{kind}")
        next
      end
      worst = relative.call(drawn).zip(values).map { |a, b| a - b }.max_by(&:abs)
      next if worst == 0
      database.item(cell, "SQ.island", kind, drawn,
                       "island #{kind} [#{relative.call(drawn).map { |v| um.call(v) }.join(', ')}] from its left edge, " \
                       "stated [#{values.map { |v| um.call(v) }.join(', ')}]", um.call(worst))
    end
    unless labels_of.call(cell, "Metal3.text").any? { |text, _| text == supply }
      database.item(cell, "SQ.island", "supply", well, "an NWell island in a slice without a #{supply} label on Metal3")
    end
    unless island.is_box?
      database.item(cell, "SQ.island", "well", island, "the island's NWell is not a rectangle")
    end
    compare.call("well", well, s["island_well"])
    inside = RBA::Region.new(island)
    ring = (activ & inside - psd).each.find { |polygon| polygon.holes > 0 }
    compare.call("ring", ring && ring.bbox, s["island_ring"])
    implant = psd & inside
    compare.call("implant", implant.is_empty? ? nil : implant.bbox, s["island_implant"])
    islands.each do |other|
      next if other == island
      database.item(cell, "SQ.island", "count", other, "a second NWell island in one slice")
    end

    # The ptap rings stop at ptap_end and start again at ptap_start, above the tie along the VSS edge
    ptap_strip = (activ & psd - nwell) & RBA::Region.new(RBA::Box.new(left, s["ring_width"], right, s["ptap_top"]))
    ends = { "ptap end" => [nil, s["island_ptap_end"]], "ptap start" => [nil, s["island_ptap_start"]] }
    ptap_strip.each do |polygon|
      b = polygon.bbox
      ends["ptap end"][0] = b.right if b.right <= x0 && (ends["ptap end"][0].nil? || b.right > ends["ptap end"][0])
      ends["ptap start"][0] = b.left if b.right > x0 && (ends["ptap start"][0].nil? || b.left < ends["ptap start"][0])
    end
    ends.each do |kind, (drawn, value)|
      line = RBA::Edge.new(drawn || x0 + value, s["ring_width"], drawn || x0 + value, s["ptap_top"])
      if drawn.nil?
        database.item(cell, "SQ.island", kind, line, "no ptap1 ring beside the island at its #{kind}")
      elsif drawn - x0 != value
        database.item(cell, "SQ.island", kind, line,
                         "ptap1 ring edge #{um.call(drawn - x0)} um from the island's left edge, stated #{um.call(value)} um",
                         um.call(drawn - x0 - value))
      end
    end
    if right - x0 < s["island_slice_end"]
      database.item(cell, "SQ.island", "slice end", RBA::Edge.new(right, 0, right, s["height"]),
                       "slice ends #{um.call(right - x0)} um after the island's left edge, at least #{stated['island_slice_end']} um",
                       um.call(right - x0))
    end
    band_right = x0 + s["island_band_end"]
  end

  # NWell band, with the island slices' band ending before the island
  band = RBA::Box.new(left - s["nwell_overhang"], s["nwell_lower"], band_right, s["height"] + s["nwell_overhang"])
  drawn_band = RBA::Region.new
  wells.each { |polygon| drawn_band.insert(polygon) unless polygon.bbox.top <= s["nwell_lower"] }
  expected = RBA::Region.new(band)
  (drawn_band ^ expected).merged.each do |piece|
    b = piece.bbox
    missing_piece = (RBA::Region.new(piece) & expected).area > 0
    word = missing_piece ? "missing" : "beyond the band"
    kind, measured = if b.bottom <= band.bottom && b.top >= band.bottom && b.width >= band.width
      ["lower edge", um.call(missing_piece ? b.height : -b.height)]
    elsif b.top >= band.top && b.bottom <= band.top && b.width >= band.width
      ["overhang top", um.call(missing_piece ? b.height : -b.height)]
    elsif b.left <= band.left && b.right >= band.left && b.height >= band.height
      ["overhang left", um.call(missing_piece ? b.width : -b.width)]
    elsif b.right >= band.right && b.left <= band.right && b.height >= band.height
      [islands.empty? ? "overhang right" : "band end", um.call(missing_piece ? b.width : -b.width)]
    else
      ["gap", um.call(b.width)]
    end
    rule = kind == "band end" ? "SQ.island" : "SQ.nwell"
    text = case kind
           when "lower edge" then "band's lower edge lies #{measured} um #{measured > 0 ? 'above' : 'below'} y = #{stated['nwell_lower']} um"
           when "band end" then "band ends #{measured} um #{measured > 0 ? 'before' : 'after'} its stated end, #{-stated['island_band_end']} um before the island"
           when "gap" then "NWell #{word}, #{um.call(b.width)} x #{um.call(b.height)} um, where no island is stated"
           else "NWell #{word} at the #{kind}, #{measured.abs} um short of or past the stated #{stated['nwell_overhang']} um"
           end
    database.item(cell, rule, kind, piece, text, measured)
  end

  # pSD edges lie on the ptap1 Activ grown by the enclosure, on an ntap1 ring grown into its hole by the
  # inset, or on the outline of the pSD row under the ptap rings. The ntap1 rings are taken without NWell, so
  # that a band cut across a ring is reported once, as NWell.
  ptap = activ & psd - nwell
  ntap = RBA::Region.new
  (activ - psd).each { |polygon| ntap.insert(polygon) if polygon.holes > 0 }
  row = RBA::Box.new(left - s["psd_enclosure"], -s["psd_enclosure"], right + s["psd_enclosure"], s["ptap_top"] + s["psd_enclosure"])
  legal = ptap.sized(s["psd_enclosure"]).edges + ntap.sized(s["psd_inset"]).edges + RBA::Region.new(row).edges

  # Sort the legal edges of each direction by their place across it, in bins along it
  placed = lambda do |edge|
    horizontal = edge.dy == 0
    at = horizontal ? edge.p1.y : edge.p1.x
    lo, hi = horizontal ? [edge.p1.x, edge.p2.x].minmax : [edge.p1.y, edge.p2.y].minmax
    [horizontal, at, lo, hi]
  end
  lines = { true => Hash.new { |hash, key| hash[key] = [] }, false => Hash.new { |hash, key| hash[key] = [] } }
  legal.each.with_index do |other, order|
    horizontal, at, lo, hi = placed.call(other)
    lo.div(bin).upto(hi.div(bin)) { |key| lines[horizontal][key] << [at, order, lo, hi] }
  end
  lines.each_value { |along| along.each_value(&:sort!) }

  # Walk out from a bad edge's place in each bin it spans, up to the nearest legal edge that runs beside it.
  # Of equal distances the first legal edge is kept, as in the order of the legal edges.
  nearest_legal = lambda do |horizontal, at, e_lo, e_hi|
    best = nil
    e_lo.div(bin).upto(e_hi.div(bin)) do |key|
      along = lines[horizontal].fetch(key, nil)
      next if along.nil?
      start = along.bsearch_index { |entry| entry[0] >= at } || along.size
      [start.upto(along.size - 1), (start - 1).downto(0)].each do |walk|
        walk.each do |position|
          other_at, order, lo, hi = along[position]
          distance = (at - other_at).abs
          break if best && distance > best[0]
          searched += 1
          next if hi < e_lo || lo > e_hi
          best = [distance, order, at - other_at] if best.nil? || ([distance, order] <=> best[0, 2]) < 0
        end
      end
    end
    best && best[2]
  end

  (psd.edges - legal).merged.each do |edge|
    horizontal, at, e_lo, e_hi = placed.call(edge)
    nearest = nearest_legal.call(horizontal, at, e_lo, e_hi)
    text = "pSD edge at #{horizontal ? 'y' : 'x'} = #{um.call(at)} um"
    if nearest == 0
      text += " runs on #{um.call(edge.length)} um past the ring or row it follows"
      nearest = edge.length
    elsif nearest.nil?
      text += " follows no ring or row"
    else
      text += " lies #{um.call(nearest)} um from the edge of the ring or row it follows"
    end
    database.item(cell, "SQ.psd", horizontal ? "horizontal" : "vertical", edge, text, nearest && um.call(nearest))
  end
end

# Placements of slices in every cell that holds them, with the transformation into that cell. A subtree
# without a slice is not entered, because a memory's bitcell arrays would be walked once for each cell above them.
holds_slice = {}
walked = 0
layout.each_cell_bottom_up do |index|
  cell = layout.cell(index)
  holds_slice[index] = false
  cell.each_child_cell do |child|
    holds_slice[index] = true if slice.call(child) || holds_slice[child]
  end
end
placements = lambda do |cell, trans, found|
  cell.each_inst do |inst|
    child = inst.cell
    next unless slice.call(child.cell_index) || holds_slice[child.cell_index]
    inst.cell_inst.each_cplx_trans do |step|
      walked += 1
      total = trans * step
      if slice.call(child.cell_index)
        found << [child, total]
      else
        placements.call(child, total, found)
      end
    end
  end
  found
end
outlines = {}
cells.each do |index|
  cell = layout.cell(index)
  next unless holds_slice[index]
  found = placements.call(cell, RBA::ICplxTrans.new, [])
  next if found.empty?
  counts["cells"] += 1 unless is_slice[index]
  found.each do |child, trans|
    counts["placements"] += 1
    outlines[child.cell_index] ||= RBA::Region.new(child.shapes(boundary_layer)).bbox
    placed = outlines[child.cell_index].transformed(trans)
    name = "#{child.name} at (#{um.call(placed.left)}, #{um.call(placed.bottom)})"
    if trans.angle % 180 != 0 || (trans.mag - 1).abs > 1e-9
      database.item(cell, "SQ.place", "rotation", placed, "#{name} is rotated by #{trans.angle} degrees or scaled")
      next
    end
    off = grid_offset.call(placed.left, s["site_width"])
    if off != 0
      database.item(cell, "SQ.place", "pitch", placed,
                       "#{name} lies #{um.call(off)} um off the #{stated['site_width']} um pitch", um.call(off))
    end
    off = grid_offset.call(placed.bottom, s["height"])
    if off != 0
      database.item(cell, "SQ.place", "row", placed,
                       "#{name} lies #{um.call(off)} um off its row of #{stated['height']} um", um.call(off))
    end
  end
end

summary = "slice QA: judged #{counts['cells']} cells, #{counts['slices']} slices, #{counts['placements']} placements; " \
          "#{notes.size} other cells with a prBoundary; searched #{searched} labels and pSD edges; walked #{walked} placements"
database.save(([summary] + notes).join("\n"), $report)
