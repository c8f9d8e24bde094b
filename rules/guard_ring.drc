# Guard-ring deck

verbose(false)
load(File.join(File.dirname(File.expand_path(__FILE__)), "deck_common.rb"))

# Stated values from the driver
DeckCommon.require_values("guard_ring.drc", ["ring_width", "contact_pitch", "contact_size"])
number = lambda { |name, text| DeckCommon.positive("guard_ring.drc", name, text) }
ring_width_um = number.call("ring_width", $ring_width)
pitch_um = number.call("contact_pitch", $contact_pitch)
contact_um = number.call("contact_size", $contact_size)
pitch_um > contact_um || raise("guard_ring.drc: contact pitch #{pitch_um} is not larger than a contact")

# This run's share of the rings, when the driver runs the deck in several processes at once
whole = lambda do |name, text, least|
  value = Integer(text.to_s.strip.empty? ? least.to_s : text.to_s) rescue raise("guard_ring.drc: -rd #{name}=#{text} is not a whole number")
  value >= least || raise("guard_ring.drc: -rd #{name}=#{text} is below #{least}")
  value
end
parts = whole.call("parts", $parts, 1)
part = whole.call("part", $part, 0)
part < parts || raise("guard_ring.drc: -rd part=#{part} is not below parts=#{parts}")

# Read the layout
layout, tops = DeckCommon.read_layout("guard_ring.drc")
source(layout, tops.first.name)
dbu_um = layout.dbu
width = ring_width_um / dbu_um
grow = (pitch_um - contact_um) / 2 / dbu_um
um = lambda { |value| (value * dbu_um).round(4) }

# Cells below the tops are judged alone, with their own subtree, before each top is judged flat
below = []
tops.each do |top|
  top.called_cells.each { |index| below << index unless below.include?(index) }
end
judged = below.map { |index| [layout.cell(index), :alone] } + tops.map { |top| [top, :flat] }

# Report database with the rule categories, each split by device or ring side
database = DeckCommon::Report.new("guard_ring", "guard_ring.drc", layout, tops.first, {
  "GR.closed" => "device Activ not inside the hole of a closed tap ring of its kind (ptap1 around NMOS, ntap1 around PMOS)",
  "GR.width" => "tap ring narrower than #{ring_width_um} um, measured outward from the hole",
  "GR.pitch" => "ring contacts farther apart than #{pitch_um} um centre to centre along a side"
})

# Interval arithmetic along one side, in database units
subtract = lambda do |pieces, lo, hi|
  pieces.flat_map do |a, b|
    next [[a, b]] if hi <= a || lo >= b
    [[a, lo], [hi, b]].select { |p, q| q > p }
  end
end
merge = lambda do |intervals|
  intervals.sort.each_with_object([]) do |(a, b), joined|
    if !joined.empty? && a <= joined[-1][1]
      joined[-1][1] = [joined[-1][1], b].max
    else
      joined << [a, b]
    end
  end
end

# Side names, from an edge's outward unit normal
side_name = lambda do |nx, ny|
  next "diagonal" if nx.abs > 1e-9 && ny.abs > 1e-9
  nx.abs > ny.abs ? (nx < 0 ? "left" : "right") : (ny > 0 ? "top" : "bottom")
end
outward = lambda do |polygon, edge|
  length = Math.sqrt(edge.dx.to_f**2 + edge.dy.to_f**2)
  nx, ny = -edge.dy / length, edge.dx / length
  middle = RBA::Point.new(((edge.p1.x + edge.p2.x) / 2.0 + nx * 2).round,
                          ((edge.p1.y + edge.p2.y) / 2.0 + ny * 2).round)
  polygon.inside?(middle) ? [-nx, -ny] : [nx, ny]
end

# Distance from a point to an outline given as [x, y, dx, dy] segments
outline_distance = lambda do |segments, x, y|
  best = Float::INFINITY
  segments.each do |ax, ay, dx, dy|
    share = ((x - ax) * dx + (y - ay) * dy) / (dx * dx + dy * dy)
    share = 0.0 if share < 0.0
    share = 1.0 if share > 1.0
    distance = Math.hypot(ax + share * dx - x, ay + share * dy - y)
    best = distance if distance < best
  end
  best
end
segments_of = lambda do |polygon|
  found = []
  polygon.each_edge { |edge| found << [edge.p1.x.to_f, edge.p1.y.to_f, edge.dx.to_f, edge.dy.to_f] }
  found
end

# Holes bucketed on a grid, so that a contact is measured only against the holes near it
grid_size = [4 * width, 1000.0].max
hole_grid = lambda do |holes|
  grid = Hash.new { |hash, key| hash[key] = [] }
  holes.each_with_index do |hole, i|
    box = hole.bbox
    ((box.left / grid_size).floor..(box.right / grid_size).floor).each do |gx|
      ((box.bottom / grid_size).floor..(box.top / grid_size).floor).each { |gy| grid[[gx, gy]] << i }
    end
  end
  cells = grid.keys
  grid[:bounds] = [cells.map(&:first).min, cells.map(&:first).max, cells.map(&:last).min, cells.map(&:last).max]
  grid
end

# Grid cells at one Chebyshev distance from a cell
perimeter = lambda do |gx, gy, ring|
  next [[gx, gy]] if ring == 0
  rows = (gx - ring..gx + ring).flat_map { |kx| [[kx, gy - ring], [kx, gy + ring]] }
  rows + (gy - ring + 1..gy + ring - 1).flat_map { |ky| [[gx - ring, ky], [gx + ring, ky]] }
end

# Holes whose outline lies nearest a point; a contact midway between two holes belongs to both
nearest_holes = lambda do |outlines, grid, x, y|
  distances = {}
  if outlines.size <= 16
    outlines.each_with_index { |outline, i| distances[i] = outline_distance.call(outline, x, y) }
    best = distances.values.min
  else
    gx, gy = (x / grid_size).floor, (y / grid_size).floor
    low_x, high_x, low_y, high_y = grid[:bounds]
    extent = [gx - low_x, high_x - gx, gy - low_y, high_y - gy].max
    best = Float::INFINITY
    (0..extent).each do |ring|
      perimeter.call(gx, gy, ring).each do |key|
        grid.fetch(key, []).each do |i|
          distances[i] ||= outline_distance.call(outlines[i], x, y)
          best = distances[i] if distances[i] < best
        end
      end
      # Every hole not seen yet lies at least this far away
      break if ring * grid_size > best + 1.0
    end
  end
  distances.select { |_, d| d <= best + 1.0 }.keys
end

# Shapes bucketed on a grid by their boxes, so that a query near a box visits only what lies near it
class BoxGrid
  def initialize(size)
    @size = size
    @cells = Hash.new { |hash, key| hash[key] = [] }
    @entries = []
  end

  def add(box, value)
    index = @entries.size
    @entries << [box, value]
    keys(box).each { |key| @cells[key] << index }
  end

  def near(box)
    keys(box).flat_map { |key| @cells.fetch(key, []) }.uniq.sort.map { |index| @entries[index] }
      .select { |found, _| found.touches?(box) }.map { |_, value| value }
  end

  private

  def keys(box)
    xs = (box.left / @size).floor..(box.right / @size).floor
    ys = (box.bottom / @size).floor..(box.top / @size).floor
    xs.flat_map { |x| ys.map { |y| [x, y] } }
  end
end

counts = { "cells" => 0, "diffusions" => 0, "rings" => 0 }
visits = 0

# Work goes to the least loaded share, in the same order in every run, so that the shares split it exactly
loads = Array.new(parts, 0)
take = lambda do |weight|
  share = loads.index(loads.min)
  loads[share] += weight
  share == part
end

judged.each do |judged_cell, mode|
  counts["cells"] += 1 if part == 0
  cell(judged_cell.name)
  activ = input(1, 0)
  gatpoly = input(5, 0)
  cont = input(6, 0)
  psd = input(14, 0)
  nwell = input(31, 0)
  gate = gatpoly & activ
  kinds = [
    ["ptap1", "NMOS", ((activ & psd) - nwell).data, (activ - psd - nwell).interacting(gate).data],
    ["ntap1", "PMOS", ((activ & nwell) - psd).data, ((activ & psd) & nwell).interacting(gate).data]
  ]
  contacts = cont.data

  kinds.each do |tie, device_name, tap, devices|
    # A cell alone with no tap of this kind leaves its devices to the cells above it
    next if mode == :alone && tap.is_empty?
    lead = take.call(1)
    counts["diffusions"] += devices.count if lead

    # Tap as trapezoids on a grid, each with the number of its polygon when that polygon has holes. A polygon
    # of a merged row holds thousands of holes, so every test below asks the grid rather than the polygon.
    tap_grid = BoxGrid.new(grid_size)
    ringed = []
    holes_of = []
    mine = []
    tap.each do |polygon|
      number = nil
      if polygon.holes > 0
        number = ringed.size
        ringed << polygon
        holes_of << (0...polygon.holes).map { |i| RBA::Polygon.new(polygon.each_point_hole(i).to_a) }
        mine << take.call(polygon.holes + 1)
      end
      polygon.decompose_trapezoids.each do |trapezoid|
        visits += 1
        tap_grid.add(trapezoid.bbox, [RBA::Polygon.new(trapezoid), number])
      end
    end
    local_tap = lambda { |box| RBA::Region.new(tap_grid.near(box).map(&:first)) & RBA::Region.new(box) }

    # Contacts on the tap, each on the ringed polygons of this share that hold its centre
    on_polygon = ringed.map { [] }
    on_tap = (contacts & tap).each.map(&:bbox)
    if parts > 1
      shared = RBA::Region.new
      ringed.each_with_index { |polygon, number| shared.insert(polygon) if mine[number] }
      boxes = RBA::Region.new
      boxes.merged_semantics = false
      on_tap.each { |box| boxes.insert(box) }
      on_tap = boxes.interacting(shared).each.map(&:bbox)
    end
    on_tap.each do |box|
      visits += 1
      point = box.center
      numbers = tap_grid.near(RBA::Box.new(point, point)).select { |trapezoid, number| number && trapezoid.inside?(point) }
      numbers.map(&:last).uniq.each { |number| on_polygon[number] << box if mine[number] }
    end

    # Holes of each ringed polygon of this share, and the contacts that each hole owns
    rings = []
    ringed.each_with_index do |polygon, number|
      next unless mine[number]
      holes = holes_of[number]
      outlines = holes.map { |hole| segments_of.call(hole) }
      own = holes.map { [] }
      grid = hole_grid.call(holes)
      on_polygon[number].each do |box|
        nearest_holes.call(outlines, grid, box.center.x, box.center.y).each { |i| own[i] << box }
      end
      holes.each_with_index { |hole, i| rings << [hole, own[i]] }
    end

    # Closure: every device inside some hole
    hole_region = RBA::Region.new
    holes_of.flatten.each { |hole| hole_region.insert(hole) }
    (lead ? devices.not_inside(hole_region) : RBA::Region.new).each do |device|
      database.item(judged_cell, "GR.closed", device_name, device,
                       "#{device_name} Activ is not inside a closed #{tie} ring")
    end

    # Holes that hold a whole device, found for every hole at once
    numbered = RBA::Region.new
    numbered.merged_semantics = false
    rings.each_with_index { |(hole, _), i| numbered.insert(RBA::PolygonWithProperties.new(hole, { "hole" => i })) }
    holding = numbered.and(devices.inside(numbered), RBA::PropertyConstraint::NoPropertyConstraint)
    held = holding.each.map { |piece| piece.properties["hole"] }.uniq.sort
    rings = held.map { |i| rings[i] }

    rings.each do |hole, own|
      hole_only = RBA::Region.new(hole)
      counts["rings"] += 1
      visits += 1
      edges = []
      hole.each_edge { |edge| edges << [edge, outward.call(hole, edge)] }

      # Width: the band of the stated width outside the hole must be tap
      band = hole_only.sized(width.round) - hole_only
      reach = band.bbox
      own.each { |box| reach += box }
      local = local_tap.call(reach)
      gaps = band - local
      # Each missing piece is reported once, on the side it covers most, or as a corner
      zones = edges.map do |edge, (nx, ny)|
        far1 = RBA::Point.new((edge.p1.x + nx * width).round, (edge.p1.y + ny * width).round)
        far2 = RBA::Point.new((edge.p2.x + nx * width).round, (edge.p2.y + ny * width).round)
        [edge, nx, ny, RBA::Region.new(RBA::Polygon.new([edge.p1, edge.p2, far2, far1]))]
      end
      gaps.each do |piece|
        piece_region = RBA::Region.new(piece)
        best = zones.map { |zone| [(piece_region & zone[3]).area, zone] }.select { |area, _| area > 0 }.max_by { |area, _| area }
        if best.nil?
          database.item(judged_cell, "GR.width", "#{tie} corner", piece,
                           "#{tie} ring corner is not tap across the stated #{ring_width_um} um")
          next
        end
        edge, nx, ny, zone = best[1]
        reached = Float::INFINITY
        (piece_region & zone).each do |part|
          part.each_point_hull do |point|
            reached = [reached, (point.x - edge.p1.x) * nx + (point.y - edge.p1.y) * ny].min
          end
        end
        reached = [reached, 0.0].max
        database.item(judged_cell, "GR.width", "#{tie} #{side_name.call(nx, ny)}", piece,
                         "#{tie} reaches #{um.call(reached)} um out from the hole here, stated #{ring_width_um} um",
                         um.call(reached))
      end

      # Pitch: contacts stretched to the band's centre line and grown along it must cover it
      centre_polygon = hole_only.sized((width / 2).round).each.first
      centre_polygon.each_edge do |edge|
        nx, ny = outward.call(centre_polygon, edge)
        side = side_name.call(nx, ny)
        if side == "diagonal"
          database.item(judged_cell, "GR.pitch", "#{tie} diagonal", edge,
                           "#{tie} ring side is not horizontal or vertical, so its contact pitch is not judged")
          next
        end
        vertical = edge.dx == 0
        line = vertical ? edge.p1.x : edge.p1.y
        sign = vertical ? nx : ny
        s0, s1 = vertical ? [edge.p1.y, edge.p2.y].minmax : [edge.p1.x, edge.p2.x].minmax
        covered = []
        own.each do |box|
          u0, u1 = vertical ? [box.bottom, box.top] : [box.left, box.right]
          next if u1 + grow <= s0 || u0 - grow >= s1
          centre = vertical ? box.center.x : box.center.y
          next if (centre - line) * sign + width / 2 < 0
          c0, c1 = vertical ? [box.left, box.right] : [box.bottom, box.top]
          low, high = [c0, line].min, [c1, line].max
          stretch = vertical ? RBA::Box.new(low, u0, high, u1) : RBA::Box.new(u0, low, u1, high)
          pieces = [[u0, u1]]
          (RBA::Region.new(stretch) - local).each do |hole_in_tap|
            gap = hole_in_tap.bbox
            pieces = vertical ? subtract.call(pieces, gap.bottom, gap.top) : subtract.call(pieces, gap.left, gap.right)
          end
          pieces.each { |a, b| covered << [a - grow, b + grow] }
        end
        open = [[s0, s1]]
        merge.call(covered).each { |a, b| open = subtract.call(open, a, b) }
        open.each do |a, b|
          piece = vertical ? RBA::Edge.new(line, a.floor, line, b.ceil) : RBA::Edge.new(a.floor, line, b.ceil, line)
          length = b - a
          if a <= s0 && b >= s1
            text = "no contact reaches the centre line of this side"
            measured = nil
          elsif a <= s0 || b >= s1
            measured = um.call(length + pitch_um / dbu_um / 2)
            text = "nearest contact centre is #{measured} um from the ring corner, at most #{pitch_um / 2} um"
          else
            measured = um.call(length + pitch_um / dbu_um)
            text = "contacts are #{measured} um apart centre to centre, at most #{pitch_um} um"
          end
          database.item(judged_cell, "GR.pitch", "#{tie} #{side}", piece, "#{tie} #{side}: #{text}", measured)
        end
      end
    end
  end
end

database.save("guard rings: judged #{counts['cells']} cells, #{counts['diffusions']} diffusions, #{counts['rings']} rings; " \
              "visited #{visits} shapes one by one", $report)
