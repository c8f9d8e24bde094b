# Domain and spacing deck

verbose(false)
load(File.join(File.dirname(File.expand_path(__FILE__)), "deck_common.rb"))

# Stated values from the driver
DeckCommon.require_values("domain_spacing.lvs", ["well_spacing", "gate_spacing", "supplies"])
number = lambda { |name, text| DeckCommon.positive("domain_spacing.lvs", name, text) }
well_spacing_um = number.call("well_spacing", $well_spacing)
gate_spacing_um = number.call("gate_spacing", $gate_spacing)
slice_heights = DeckCommon.slice_heights("domain_spacing.lvs")

# Supply named by each label, from the stated list SUPPLY=LABEL,LABEL;SUPPLY=LABEL
supply_of = {}
listed_supplies = []
$supplies.to_s.strip.split(";", -1).each do |entry|
  found = entry.match(/\A([^\s,;=]+)=([^\s,;=]+(?:,[^\s,;=]+)*)\z/)
  found || raise("domain_spacing.lvs: -rd supplies=#{$supplies} is not a list of SUPPLY=LABEL,LABEL joined by ;")
  supply = found[1]
  listed_supplies.include?(supply) && raise("domain_spacing.lvs: -rd supplies=#{$supplies} is not a list: #{supply} twice")
  listed_supplies << supply
  found[2].split(",").each do |label|
    if supply_of.key?(label) && supply_of[label] != supply
      raise("domain_spacing.lvs: -rd supplies=#{$supplies} is not a list: #{label} names both " \
            "#{supply_of[label]} and #{supply}")
    end
    supply_of[label] = supply
  end
end

# Read the layout
layout, tops = DeckCommon.read_layout("domain_spacing.lvs")
source(layout, tops.first.name)
flat
dbu_um = layout.dbu
um = lambda { |value| (value * dbu_um).round(4) }

# Cells below the tops are judged alone, with their own subtree, before each top is judged flat, and each cell
# before the cells that place it
called = {}
tops.each do |top|
  top.called_cells.each { |index| called[index] = true }
end
below = layout.each_cell_bottom_up.select { |index| called[index] }
judged = below.map { |index| [layout.cell(index), :alone] } + tops.map { |top| [top, :flat] }

# Gate direction is judged in slices, and in a top cell with no prBoundary anywhere, which has no outline to
# tell its slices apart. A block that places slices or other outlined cells leaves its gates to them.
heights = slice_heights.map { |value| (value / dbu_um).round }
outlined = lambda { |cell| !DeckCommon.outline_heights(layout, cell).empty? }
direction_judged = lambda do |cell, mode|
  DeckCommon.slice?(layout, cell, heights) ||
    (mode == :flat && !outlined.call(cell) && cell.called_cells.none? { |index| outlined.call(layout.cell(index)) })
end
directions = 0
extracted = 0

# Report database with the rule categories, each split by direction, supply or kind
database = DeckCommon::Report.new("domain_spacing", "domain_spacing.lvs", layout, tops.first, {
  "DS.well_space" => "NWells on different supplies closer than #{well_spacing_um} um",
  "DS.well_supply" => "NWell whose net reaches no supply label, or more than one, so its spacing cannot be judged",
  "DS.gate_space" => "gate regions (GatPoly over Activ) closer than #{gate_spacing_um} um",
  "DS.gate_direction" => "gate region whose channel runs across the cell's other gates",
  "DS.gate_shape" => "gate region that is not a rectangle"
})

# Direction of an edge pair: facing across x, across y, or corner to corner
overlap = lambda { |a0, a1, b0, b1| [a0, a1].max > [b0, b1].min && [b0, b1].max > [a0, a1].min }
facing = lambda do |pair|
  first, second = pair.first, pair.second
  if first.dx == 0 && second.dx == 0 && overlap.call(first.p1.y, first.p2.y, second.p1.y, second.p2.y)
    "x"
  elsif first.dy == 0 && second.dy == 0 && overlap.call(first.p1.x, first.p2.x, second.p1.x, second.p2.x)
    "y"
  else
    "corner"
  end
end

# Distance between the two edges of a pair, in um, without rounding a corner to the database unit
point_to_edge = lambda do |point, edge|
  dx, dy = edge.dx.to_f, edge.dy.to_f
  share = dx == 0 && dy == 0 ? 0.0 : ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
  share = [[share, 0.0].max, 1.0].min
  Math.hypot(edge.p1.x + share * dx - point.x, edge.p1.y + share * dy - point.y)
end
apart = lambda do |pair|
  first, second = pair.first, pair.second
  distances = [first.p1, first.p2].map { |point| point_to_edge.call(point, second) } +
              [second.p1, second.p2].map { |point| point_to_edge.call(point, first) }
  um.call(distances.min)
end

counts = { "cells" => 0, "wells" => 0, "gates" => 0 }
visits = 0
metal_layers = [[8, 19], [10, 29], [30, 49], [50, 66], [67, nil]]

# Findings of each judged cell in its own coordinates, which the cells that place it leave out when they repeat one
found_in = {}
points_of = lambda do |shape|
  if shape.is_a?(RBA::EdgePair)
    [shape.first, shape.second].map { |edge| [[edge.p1.x, edge.p1.y], [edge.p2.x, edge.p2.y]].sort }.sort
  else
    contours = [shape.each_point_hull.map { |point| [point.x, point.y] }.sort]
    contours + (0...shape.holes).map { |hole| shape.each_point_hole(hole).map { |point| [point.x, point.y] }.sort }.sort
  end
end
repeated_in = lambda do |parent|
  keys = {}
  parent.each_inst do |instance|
    found = found_in[instance.cell_index]
    next if found.nil? || found.empty?
    instance.cell_inst.each_cplx_trans do |trans|
      found.each do |rule, name, shape, text|
        visits += 1
        keys[[rule, name, text, points_of.call(shape.transformed(trans))]] = true
      end
    end
  end
  keys
end

judged.each do |judged_cell, mode|
  counts["cells"] += 1
  cell(judged_cell.name)
  clear_connections

  # Report a finding unless a cell placed here found it already, in the same place
  own = found_in[judged_cell.cell_index] = []
  repeated = nil
  report = lambda do |rule, name, shape, text, measured = nil|
    own << [rule, name, shape, text]
    repeated ||= repeated_in.call(judged_cell)
    next if repeated[[rule, name, text, points_of.call(shape)]]
    database.item(judged_cell, rule, name, shape, text, measured)
  end

  activ = input(1, 0)
  gatpoly = input(5, 0)
  cont = input(6, 0)
  psd = input(14, 0)
  nwell = input(31, 0)
  texts = metal_layers.map { |metal_number, _| labels(metal_number, 25) }

  # Connect each NWell through its ntap1, contacts, metals and vias to the labels. A cell alone that carries no
  # supply label is not extracted, because it names no supply and its wells are left to the cells above it.
  unlabelled_cell = mode == :alone && texts.none? { |text| text.data.each.any? { |label| supply_of[label.string] } }
  unless unlabelled_cell
    ntap = (activ & nwell) - psd
    connect(nwell, ntap)
    connect(ntap, cont)
    below_layer = cont
    metal_layers.zip(texts).each do |(metal_number, via_number), text|
      metal = input(metal_number, 0)
      connect(below_layer, metal)
      connect(metal, text)
      break if via_number.nil?
      via = input(via_number, 0)
      connect(metal, via)
      below_layer = via
    end
  end

  # Name each well's supply by the supply labels its net reaches
  nets = []
  netlist_data = unlabelled_cell ? nil : l2n_data
  extracted += 1 unless unlabelled_cell
  (unlabelled_cell ? [] : netlist_data.netlist.each_circuit.to_a).each do |circuit|
    circuit.each_net do |net|
      visits += 1
      shapes = netlist_data.shapes_of_net(net, nwell.data, true)
      next if shapes.is_empty?
      names = []
      texts.each do |text|
        found = RBA::Shapes.new
        netlist_data.shapes_of_net(net, text.data, true, found)
        found.each { |shape| names << shape.text_string if shape.is_text? }
      end
      nets << [shapes.merged, names.uniq.sort]
    end
  end

  # Take the labels of one net as names of one supply, and any other label as no supply
  # A cell alone leaves a well whose net reaches no supply label to the cells above it, because a well that the
  # cell does not tie, or ties to a terminal, is tied and named where the cell is placed
  labelled = {}
  nets.each do |shapes, names|
    named = names.select { |name| supply_of[name] }
    supplies = named.map { |name| supply_of[name] }.uniq.sort
    next if supplies.empty? && mode == :alone
    counts["wells"] += shapes.count
    if supplies.empty?
      others = names.empty? ? "" : ", only #{names.join(', ')}"
      shapes.each do |polygon|
        report.call("DS.well_supply", "no label", polygon,
                    "NWell reaches no supply label on Metal1 to Metal5#{others}")
      end
    elsif supplies.size > 1
      shapes.each do |polygon|
        report.call("DS.well_supply", "several labels", polygon,
                    "NWell reaches the labels #{named.join(', ')} of the supplies #{supplies.join(', ')}, " \
                    "so its supply is not one", supplies.size)
      end
    else
      labelled[supplies.first] ||= RBA::Region.new
      labelled[supplies.first] += shapes
    end
  end

  # Spacing between wells of different supplies, each pair once
  supplies = labelled.keys.sort
  spacing = (well_spacing_um / dbu_um).round
  supplies.each_with_index do |first, i|
    supplies[i + 1..-1].each do |second|
      pairs = labelled[first].separation_check(labelled[second], spacing, false, RBA::Metrics::Euclidian)
      pairs.each do |pair|
        measured = apart.call(pair)
        report.call("DS.well_space", facing.call(pair), pair,
                    "NWells on #{first} and #{second} are #{measured} um apart, stated #{well_spacing_um} um", measured)
      end
    end
  end

  # Gate regions
  gate = (gatpoly & activ).data.merged
  counts["gates"] += gate.count
  gate_spacing = (gate_spacing_um / dbu_um).round
  gate.isolated_check(gate_spacing, false, RBA::Metrics::Euclidian).each do |pair|
    measured = apart.call(pair)
    visits += 1
    report.call("DS.gate_space", facing.call(pair), pair,
                "gate regions are #{measured} um apart, stated #{gate_spacing_um} um", measured)
  end

  # Gate shapes
  gate.non_rectangles.each do |polygon|
    corners = polygon.num_points
    visits += 1
    report.call("DS.gate_shape", "not a rectangle", polygon, "gate region has #{corners} corners, not 4", corners)
  end

  # Channel direction of each rectangle, from the diffusion that shares its sides: a strip one unit wide beside a
  # side, where it lies on diffusion, is grown back into the gate, which it then overlaps
  directed = direction_judged.call(judged_cell, mode)
  directions += 1 if directed
  next unless directed
  diffusion = (activ - gatpoly).data
  rectangles = gate.rectangles
  beside = lambda do |dx, dy|
    strips = rectangles.sized(dx, dy, 2) & diffusion
    rectangles.overlapping(strips.sized(dx, dy, 2))
  end
  across_x = beside.call(1, 0)
  across_y = beside.call(0, 1)
  vertical = across_x.not_in(across_y)
  horizontal = across_y.not_in(across_x)

  # Gates in the less common direction, all of them on a tie
  if !vertical.is_empty? && !horizontal.is_empty?
    [[vertical, "vertical", horizontal, "horizontal"], [horizontal, "horizontal", vertical, "vertical"]].each do |few, name, many, other|
      next if few.count > many.count
      few.each do |polygon|
        visits += 1
        report.call("DS.gate_direction", name, polygon, "#{few.count} #{name} gates among #{many.count} #{other} gates",
                    few.count)
      end
    end
  end
end

database.save("domain and spacing: judged #{counts['cells']} cells, #{counts['wells']} wells, #{counts['gates']} gates; " \
              "gate direction judged in #{directions} cells; visited #{visits} shapes one by one; " \
              "extracted the nets of #{extracted} cells", $report)
