# Ring judge of the guard-ring decks

# Shapes bucketed on a grid by their boxes, so that a query near a box visits only what lies near it
class BoxGrid
  attr_reader :examined

  def initialize(size)
    @size = size
    @cells = Hash.new { |hash, key| hash[key] = [] }
    @entries = []
    @examined = 0
  end

  def add(box, value)
    index = @entries.size
    @entries << [box, value]
    keys(box).each { |key| @cells[key] << index }
  end

  def near(box)
    candidates = keys(box).flat_map { |key| @cells.fetch(key, []) }.uniq
    @examined += candidates.size
    candidates.sort.map { |index| @entries[index] }.select { |found, _| found.touches?(box) }.map { |_, value| value }
  end

  private

  def keys(box)
    xs = (box.left / @size).floor..(box.right / @size).floor
    ys = (box.bottom / @size).floor..(box.top / @size).floor
    xs.flat_map { |x| ys.map { |y| [x, y] } }
  end
end

# Judges the tap rings of one cell at a time for closure, width and contact pitch, and writes its findings
# (GR.closed, GR.width, GR.pitch) to a DeckCommon::Report. A deck that loads this file gives each judge call the
# tap of one kind, the devices that must sit in its rings and the contacts, all as RBA::Region.
class RingJudge
  attr_reader :counts, :visits

  # reserved lists the shares that take no ring, so that a deck can give them other work
  def initialize(database, ring_width_um, pitch_um, contact_um, dbu_um, parts, part, reserved = [])
    @database = database
    @open = (0...parts).reject { |share| reserved.include?(share) }
    @judging = @open.include?(part)
    @found = {}
    @ring_width_um = ring_width_um
    @pitch_um = pitch_um
    @dbu_um = dbu_um
    @parts = parts
    @part = part
    @width = ring_width_um / dbu_um
    @grow = (pitch_um - contact_um) / 2 / dbu_um
    @grid_size = [4 * @width, 1000.0].max
    @counts = { "cells" => 0, "diffusions" => 0, "rings" => 0 }
    @visits = 0
    @loads = Array.new(parts, 0)
    @seconds = Hash.new(0.0)
  end

  # Add the time since the last lap to a named step
  def lap(step)
    now = Process.clock_gettime(Process::CLOCK_MONOTONIC)
    @seconds[step] += now - @last if @last
    @last = now
  end

  # Time of each step and its share of the whole, one line each
  def timing_lines
    total = @seconds.values.sum
    @seconds.sort_by { |_, seconds| -seconds }.map do |step, seconds|
      format("%-22s %9.2f s %5.1f %%", step, seconds, total > 0 ? 100.0 * seconds / total : 0.0)
    end
  end

  def count_cell
    @counts["cells"] += 1 if @part == 0
  end

  # Judge the rings of one tap kind in one cell. devices holds [name, region] pairs. Returns the holes of every
  # ring of the kind, or nil when a cell judged alone has no tap of the kind. Cells must come bottom up, so that
  # a finding that a cell placed here has already reported is not reported again.
  def judge(cell, mode, tie, devices, tap, contacts)
    # A cell alone with no tap of this kind leaves its devices to the cells above it
    lap("layers")
    return nil if mode == :alone && tap.is_empty?
    lead = take(1)
    devices.each { |_, region| @counts["diffusions"] += region.count } if lead
    # Every run that judges rings judges the whole of a cell below the top, because its parents need all that it
    # finds, and reports only its own share
    whole = mode == :alone && @judging
    findings = []
    all_devices = devices.size == 1 ? devices[0][1] : devices.map(&:last).reduce(:+)

    # Tap as trapezoids on a grid, each with the number of its polygon when that polygon has holes. A polygon
    # of a merged row holds thousands of holes, so every test below asks the grid rather than the polygon.
    tap_grid = BoxGrid.new(@grid_size)
    ringed = []
    holes_of = []
    mine = []
    judged = []
    tap.each do |polygon|
      number = nil
      if polygon.holes > 0
        number = ringed.size
        ringed << polygon
        holes_of << (0...polygon.holes).map { |i| RBA::Polygon.new(polygon.each_point_hole(i).to_a) }
        share = take(polygon.holes + 1)
        mine << share
        judged << (share || whole)
      end
      polygon.decompose_trapezoids.each do |trapezoid|
        @visits += 1
        tap_grid.add(trapezoid.bbox, [RBA::Polygon.new(trapezoid), number])
      end
    end
    local_tap = lambda { |box| RBA::Region.new(tap_grid.near(box).map(&:first)) & RBA::Region.new(box) }
    lap("tap grid")

    # Closure: every device inside some hole
    hole_region = RBA::Region.new
    holes_of.flatten.each { |hole| hole_region.insert(hole) }
    devices.each do |name, region|
      (lead || whole ? region.not_inside(hole_region) : RBA::Region.new).each do |device|
        findings << ["GR.closed", name, name, device, "#{name} Activ is not inside a closed #{tie} ring", nil, lead]
      end
    end

    # Holes that hold a whole device, found for every hole at once
    rings = []
    ringed.each_with_index do |_, number|
      next unless judged[number]
      holes_of[number].each_index { |i| rings << [number, i] }
    end
    numbered = RBA::Region.new
    numbered.merged_semantics = false
    rings.each_with_index do |(number, i), index|
      numbered.insert(RBA::PolygonWithProperties.new(holes_of[number][i], { "hole" => index }))
    end
    holding = numbered.and(all_devices.inside(numbered), RBA::PropertyConstraint::NoPropertyConstraint)
    held = holding.each.map { |piece| piece.properties["hole"] }.uniq.sort
    lap("closure and holding")

    # Contacts on the ringed polygons with a hole that holds a device, since only those holes are judged
    busy = held.map { |index| rings[index][0] }.uniq.sort
    shared = RBA::Region.new
    numbered_tap = RBA::Region.new
    busy.each do |number|
      shared.insert(ringed[number])
      numbered_tap.insert(RBA::PolygonWithProperties.new(ringed[number], { "ring" => number }))
    end
    on_tap = []
    unless busy.empty?
      # A rectangle is its own box, so only the other pieces are boxed one by one
      pieces = contacts & tap
      rectangles = pieces.rectangles
      rectangles.merged_semantics = false
      on_tap = rectangles.interacting(shared).each.map(&:bbox)
      boxes = RBA::Region.new
      boxes.merged_semantics = false
      pieces.non_rectangles.each { |piece| boxes.insert(piece.bbox) }
      on_tap += boxes.interacting(shared).each.map(&:bbox)
    end
    centres = RBA::Region.new
    on_tap.each do |box|
      point = box.center
      centres.insert(RBA::Box.new(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    end
    lap("contacts on tap")

    # Find in bulk the contacts whose centre lies well inside one ringed polygon, and look up the others one by one
    on_polygon = ringed.map { [] }
    on_polygon_busy = busy.map { |number| [number, true] }.to_h
    inside = enclosed(numbered_tap, centres, "ring")
    on_tap.each do |box|
      @visits += 1
      point = box.center
      numbers = inside[[point.x, point.y]]
      if numbers.nil? || numbers.size != 1
        numbers = tap_grid.near(RBA::Box.new(point, point)).select { |trapezoid, number| number && trapezoid.inside?(point) }
                          .map(&:last)
      end
      numbers.uniq.each { |number| on_polygon[number] << box if on_polygon_busy[number] }
    end
    lap("centres on rings")

    # Contacts that each hole owns. A contact well inside the band of one hole and clear of every other band is
    # that hole's alone, so only the rest are measured one by one.
    bands_of = ringed.map { [] }
    alone = sole_owners(ringed, holes_of, busy, bands_of, centres)
    lap("owners in bulk")
    owned = {}
    busy.each do |number|
      holes = holes_of[number]
      outlines = nil
      grid = nil
      bands = bands_of[number]
      own = holes.map { [] }
      on_polygon[number].each do |box|
        point = box.center
        sole = alone[[number, point.x, point.y]]
        if sole
          own[sole] << box
          next
        end
        outlines ||= holes.map { |hole| segments_of(hole) }
        grid ||= hole_grid(holes)
        owners(holes, outlines, bands, grid, point).each { |i| own[i] << box }
      end
      owned[number] = own
    end
    lap("contact owners")
    held.each do |index|
      number, i = rings[index]
      reported = mine[number]
      @counts["rings"] += 1 if reported
      judge_ring(tie, holes_of[number][i], owned[number][i], local_tap).each { |finding| findings << finding + [reported] }
    end

    # Report what the cells placed here have not reported already, and keep all that this cell finds for its
    # parents
    below = placed_findings(cell, tie)
    lap("placed findings")
    findings.each do |rule, name, group, shape, text, measured, reported|
      next if !reported || covered?(below[[rule, group]], shape)
      @database.item(cell, rule, name, shape, text, measured)
    end
    @found[[cell.cell_index, tie]] = findings.map { |rule, _, group, shape| [rule, group, marker(shape)] } if whole
    @visits += tap_grid.examined
    lap("report")
    hole_region
  end

  private

  # Work goes to the least loaded share, in the same order in every run, so that the shares split it exactly
  def take(weight)
    share = @open.min_by { |candidate| [@loads[candidate], candidate] }
    @loads[share] += weight
    share == @part
  end

  def um(value)
    (value * @dbu_um).round(4)
  end

  # Width and pitch findings of one ring, as [rule, subcategory, tie, shape, text, measured]
  def judge_ring(tie, hole, own, local_tap)
    width = @width
    hole_only = RBA::Region.new(hole)
    findings = []
    @visits += 1
    edges = []
    hole.each_edge { |edge| edges << [edge, outward(hole, edge)] }

    # Width: the band of the stated width outside the hole must be tap
    band = hole_only.sized(width.round) - hole_only
    reach = band.bbox
    own.each { |box| reach += box }
    local = local_tap.call(reach)
    gaps = band - local
    lap("width band")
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
        findings << ["GR.width", "#{tie} corner", tie, piece,
                     "#{tie} ring corner is not tap across the stated #{@ring_width_um} um", nil]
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
      findings << ["GR.width", "#{tie} #{side_name(nx, ny)}", tie, piece,
                   "#{tie} reaches #{um(reached)} um out from the hole here, stated #{@ring_width_um} um", um(reached)]
    end

    lap("width sides")

    # Pitch: contacts stretched to the band's centre line and grown along it must cover it
    grow = @grow
    centre_polygon = hole_only.sized((width / 2).round).each.first
    centre_polygon.each_edge do |edge|
      nx, ny = outward(centre_polygon, edge)
      side = side_name(nx, ny)
      if side == "diagonal"
        findings << ["GR.pitch", "#{tie} diagonal", tie, edge,
                     "#{tie} ring side is not horizontal or vertical, so its contact pitch is not judged", nil]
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
          pieces = vertical ? subtract(pieces, gap.bottom, gap.top) : subtract(pieces, gap.left, gap.right)
        end
        pieces.each { |a, b| covered << [a - grow, b + grow] }
      end
      open = [[s0, s1]]
      merge(covered).each { |a, b| open = subtract(open, a, b) }
      open.each do |a, b|
        piece = vertical ? RBA::Edge.new(line, a.floor, line, b.ceil) : RBA::Edge.new(a.floor, line, b.ceil, line)
        length = b - a
        if a <= s0 && b >= s1
          text = "no contact reaches the centre line of this side"
          measured = nil
        elsif a <= s0 || b >= s1
          measured = um(length + @pitch_um / @dbu_um / 2)
          text = "nearest contact centre is #{measured} um from the ring corner, at most #{@pitch_um / 2} um"
        else
          measured = um(length + @pitch_um / @dbu_um)
          text = "contacts are #{measured} um apart centre to centre, at most #{@pitch_um} um"
        end
        findings << ["GR.pitch", "#{tie} #{side}", tie, piece, "#{tie} #{side}: #{text}", measured]
      end
    end
    lap("pitch")
    findings
  end

  # Centres, as boxes of 2 by 2 database units, that lie wholly inside one of the tagged polygons, by centre, with
  # the tags that hold them
  def enclosed(tagged, centres, name)
    found = {}
    return found if tagged.is_empty? || centres.is_empty?
    tagged.and(centres, RBA::PropertyConstraint::NoPropertyConstraint).each do |piece|
      box = piece.bbox
      next unless box.width == 2 && box.height == 2 && piece.area == 4
      centre = box.center
      (found[[centre.x, centre.y]] ||= []) << piece.properties[name]
    end
    found
  end

  # The one hole that owns a contact, by ringed polygon and centre, for contacts that lie within a reach of a hole
  # that is nearer than the band of every other hole. reach is kept below the band width over the square root of
  # two, less a margin, so that the hole is nearer by far than any hole whose band leaves the centre out. Polygons
  # with a hole that is not rectilinear are left to the search one by one.
  def sole_owners(ringed, holes_of, busy, bands_of, centres)
    found = {}
    reach = ((@width - 4) / 1.5).floor
    return found if reach < 1
    keys = []
    bands = RBA::Region.new
    bands.merged_semantics = false
    near = RBA::Region.new
    busy.each do |number|
      holes = holes_of[number]
      next unless holes.all? { |hole| rectilinear?(hole) }
      holes.each_with_index do |hole, i|
        bands_of[number][i] ||= hole.sized(@width.round)
        bands.insert(bands_of[number][i])
        hole_only = RBA::Region.new(hole)
        (hole_only.sized(reach) - hole_only.sized(-reach)).each do |piece|
          near.insert(RBA::PolygonWithProperties.new(piece, { "hole" => keys.size }))
        end
        keys << [number, i]
      end
    end
    return found if keys.empty?
    # Where two bands or more overlap
    crowded = bands.merged(false, 2)
    clear = near.not(crowded, RBA::PropertyConstraint::NoPropertyConstraint)
    enclosed(clear, centres, "hole").each do |(x, y), tags|
      next unless tags.size == 1
      number, i = keys[tags[0]]
      found[[number, x, y]] = i
    end
    found
  end

  def rectilinear?(polygon)
    polygon.each_edge { |edge| return false unless edge.dx == 0 || edge.dy == 0 }
    true
  end

  # Markers of the findings of the cells placed in a cell, in its coordinates, by rule and device or tie
  def placed_findings(cell, tie)
    grids = {}
    cell.each_inst do |instance|
      found = @found[[instance.cell_index, tie]]
      next if found.nil? || found.empty?
      instance.cell_inst.each_cplx_trans do |complex|
        # A placement that scales, or turns by other than a right angle, leaves its markers off the grid, so what
        # it holds is reported again here
        next if complex.is_mag? || !complex.is_ortho?
        trans = complex.s_trans
        found.each do |rule, group, shape|
          @visits += 1
          moved = shape.transformed(trans)
          (grids[[rule, group]] ||= BoxGrid.new(@grid_size)).add(moved.bbox, moved)
        end
      end
    end
    grids
  end

  # Whether the markers of the cells placed here cover a finding's marker wholly
  def covered?(grid, shape)
    return false if grid.nil?
    own = marker(shape)
    near = grid.near(own.bbox)
    !near.empty? && (RBA::Region.new(own) - RBA::Region.new(near)).is_empty?
  end

  # A finding's marker as a polygon: a piece of a centre line becomes a box one database unit around it
  def marker(shape)
    shape.is_a?(RBA::Edge) ? RBA::Polygon.new(shape.bbox.enlarged(1, 1)) : RBA::Polygon.new(shape)
  end

  # Interval arithmetic along one side, in database units
  def subtract(pieces, lo, hi)
    pieces.flat_map do |a, b|
      next [[a, b]] if hi <= a || lo >= b
      [[a, lo], [hi, b]].select { |p, q| q > p }
    end
  end

  def merge(intervals)
    intervals.sort.each_with_object([]) do |(a, b), joined|
      if !joined.empty? && a <= joined[-1][1]
        joined[-1][1] = [joined[-1][1], b].max
      else
        joined << [a, b]
      end
    end
  end

  # Side names, from an edge's outward unit normal
  def side_name(nx, ny)
    return "diagonal" if nx.abs > 1e-9 && ny.abs > 1e-9
    nx.abs > ny.abs ? (nx < 0 ? "left" : "right") : (ny > 0 ? "top" : "bottom")
  end

  def outward(polygon, edge)
    length = Math.sqrt(edge.dx.to_f**2 + edge.dy.to_f**2)
    nx, ny = -edge.dy / length, edge.dx / length
    middle = RBA::Point.new(((edge.p1.x + edge.p2.x) / 2.0 + nx * 2).round,
                            ((edge.p1.y + edge.p2.y) / 2.0 + ny * 2).round)
    polygon.inside?(middle) ? [-nx, -ny] : [nx, ny]
  end

  # Distance from a point to an outline given as [x, y, dx, dy] segments
  def outline_distance(segments, x, y)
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

  def segments_of(polygon)
    found = []
    polygon.each_edge { |edge| found << [edge.p1.x.to_f, edge.p1.y.to_f, edge.dx.to_f, edge.dy.to_f] }
    found
  end

  # Holes bucketed on a grid, so that a contact is measured only against the holes near it
  def hole_grid(holes)
    grid = Hash.new { |hash, key| hash[key] = [] }
    holes.each_with_index do |hole, i|
      box = hole.bbox
      ((box.left / @grid_size).floor..(box.right / @grid_size).floor).each do |gx|
        ((box.bottom / @grid_size).floor..(box.top / @grid_size).floor).each { |gy| grid[[gx, gy]] << i }
      end
    end
    cells = grid.keys
    grid[:bounds] = [cells.map(&:first).min, cells.map(&:first).max, cells.map(&:last).min, cells.map(&:last).max]
    grid
  end

  # Grid cells at one Chebyshev distance from a cell
  def perimeter(gx, gy, ring)
    return [[gx, gy]] if ring == 0
    rows = (gx - ring..gx + ring).flat_map { |kx| [[kx, gy - ring], [kx, gy + ring]] }
    rows + (gy - ring + 1..gy + ring - 1).flat_map { |ky| [[gx - ring, ky], [gx + ring, ky]] }
  end

  # Holes that own a contact: those whose outline lies nearest its centre, where a contact midway between two
  # holes belongs to both, and every hole whose band of the stated width holds the centre. A contact in the corner
  # between two holes that share a wall lies in both bands, though a few nanometres nearer to one of them.
  def owners(holes, outlines, bands, grid, point)
    found = nearest_holes(outlines, grid, point.x, point.y)
    reach = RBA::Box.new(point, point).enlarged(@width.round, @width.round)
    near = holes.size <= 16 ? (0...holes.size).to_a : grid_holes(grid, reach)
    near.each do |i|
      next if found.include?(i) || !holes[i].bbox.enlarged(@width.round, @width.round).contains?(point)
      bands[i] ||= holes[i].sized(@width.round)
      found << i if bands[i].inside?(point)
    end
    found
  end

  # Holes filed in the grid squares that a box touches
  def grid_holes(grid, box)
    xs = (box.left / @grid_size).floor..(box.right / @grid_size).floor
    ys = (box.bottom / @grid_size).floor..(box.top / @grid_size).floor
    xs.flat_map { |x| ys.flat_map { |y| grid.fetch([x, y], []) } }.uniq
  end

  # Holes whose outline lies nearest a point; a contact midway between two holes belongs to both
  def nearest_holes(outlines, grid, x, y)
    distances = {}
    if outlines.size <= 16
      outlines.each_with_index { |outline, i| distances[i] = outline_distance(outline, x, y) }
      @visits += outlines.size
      best = distances.values.min
    else
      gx, gy = (x / @grid_size).floor, (y / @grid_size).floor
      low_x, high_x, low_y, high_y = grid[:bounds]
      extent = [gx - low_x, high_x - gx, gy - low_y, high_y - gy].max
      best = Float::INFINITY
      (0..extent).each do |ring|
        perimeter(gx, gy, ring).each do |key|
          grid.fetch(key, []).each do |i|
            @visits += 1 unless distances.key?(i)
            distances[i] ||= outline_distance(outlines[i], x, y)
            best = distances[i] if distances[i] < best
          end
        end
        # Every hole not seen yet lies at least this far away
        break if ring * @grid_size > best + 1.0
      end
    end
    distances.select { |_, d| d <= best + 1.0 }.keys
  end
end
