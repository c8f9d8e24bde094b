# Antenna-aware guard-ring deck

verbose(false)
load(File.join(File.dirname(File.expand_path(__FILE__)), "deck_common.rb"))
load(File.join(File.dirname(File.expand_path(__FILE__)), "ring_judge.rb"))

DECK = "guard_ring_antenna.drc"

# Stated values and the kit's antenna values from the driver
limits = { "ant_a" => "Ant.a", "ant_b" => "Ant.b", "ant_c" => "Ant.c", "ant_d" => "Ant.d", "ant_e" => "Ant.e",
           "ant_f" => "Ant.f", "ant_g" => "Ant.g" }
DeckCommon.require_values(DECK, ["ring_width", "contact_pitch", "contact_size"] + limits.keys)
number = lambda { |name, text| DeckCommon.positive(DECK, name, text) }
ring_width_um = number.call("ring_width", $ring_width)
pitch_um = number.call("contact_pitch", $contact_pitch)
contact_um = number.call("contact_size", $contact_size)
pitch_um > contact_um || raise("#{DECK}: contact pitch #{pitch_um} is not larger than a contact")
limit = limits.map { |name, rule| [rule, number.call(name, eval("$#{name}"))] }.to_h

# This run's share of the rings, when the driver runs the deck in several processes at once
whole = lambda do |name, text, least|
  value = Integer(text.to_s.strip.empty? ? least.to_s : text.to_s) rescue raise("#{DECK}: -rd #{name}=#{text} is not a whole number")
  value >= least || raise("#{DECK}: -rd #{name}=#{text} is below #{least}")
  value
end
parts = whole.call("parts", $parts, 1)
part = whole.call("part", $part, 0)
part < parts || raise("#{DECK}: -rd part=#{part} is not below parts=#{parts}")

# Read the layout
layout, tops = DeckCommon.read_layout(DECK)
source(layout, tops.first.name)
dbu_um = layout.dbu
um = lambda { |value| (value * dbu_um).round(4) }

# Cells below the tops are judged alone, with their own subtree, from the bottom up, before each top is judged
# flat. A finding is reported in the lowest cell that gives it, and a cell above reports only what it adds.
called = {}
tops.each { |top| top.called_cells.each { |index| called[index] = true } }
below = []
layout.each_cell_bottom_up { |index| below << index if called[index] }
judged = below.map { |index| [layout.cell(index), :alone] } + tops.map { |top| [top, :flat] }

# Conductors in the order in which the kit's deck joins them to a gate's net, and their label layers
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
STACK = [["Metal1", 8], ["Via1", 19], ["Metal2", 10], ["Via2", 29], ["Metal3", 30], ["Via3", 49], ["Metal4", 50],
         ["Via4", 66], ["Metal5", 67], ["TopVia1", 125], ["TopMetal1", 126], ["TopVia2", 133], ["TopMetal2", 134]]
LABELS = { "Metal1" => 8, "Metal2" => 10, "Metal3" => 30, "Metal4" => 50, "Metal5" => 67, "TopMetal1" => 126,
           "TopMetal2" => 134 }

# Report database with the rule categories, each split by device, ring side or layer
database = DeckCommon::Report.new("guard_ring_antenna", DECK, layout, tops.first, {
  "GR.closed" => "device Activ or antenna diode not inside the hole of a closed tap ring of its kind " \
                 "(ptap1 around NMOS and dantenna, ntap1 around PMOS and dpantenna)",
  "GR.width" => "tap ring narrower than #{ring_width_um} um, measured outward from the hole",
  "GR.pitch" => "ring contacts farther apart than #{pitch_um} um centre to centre along a side",
  "Ant.a" => "GatPoly over field above #{limit['Ant.a']} times the gate area of its net",
  "Ant.b" => "cumulative metal at or above #{limit['Ant.b']} times the gate area, without a counted diode",
  "Ant.c" => "Cont above #{limit['Ant.c']} times the gate area of its net",
  "Ant.d" => "cumulative via at or above #{limit['Ant.d']} times the gate area, without a counted diode",
  "Ant.e" => "cumulative metal at or above #{limit['Ant.e']} times the gate area, with a counted diode",
  "Ant.f" => "cumulative via at or above #{limit['Ant.f']} times the gate area, with a counted diode",
  "Ant.g" => "antenna diode on the net of a gate, smaller than #{limit['Ant.g']} um2",
  "Ant.h" => "dantenna in NWell",
  "Ant.i" => "dpantenna outside NWell"
})

# Rings of every cell, with the kit's antenna diodes among the devices that need one. When the work is shared,
# the first run judges the antennas and leaves the rings to the others.
judge = RingJudge.new(database, ring_width_um, pitch_um, contact_um, dbu_um, parts, part, parts > 1 ? [0] : [])
holes = {}
judged.each do |judged_cell, mode|
  judge.count_cell
  cell(judged_cell.name)
  activ = input(1, 0)
  gatpoly = input(5, 0)
  cont = input(6, 0)
  nsd_block = input(7, 21)
  psd = input(14, 0)
  nwell = input(31, 0)
  recog_diode = input(99, 31)
  gate = gatpoly & activ
  nactiv_con = activ - gatpoly - (psd + nsd_block)
  pactiv_con = (activ - gatpoly) & psd
  contacts = cont.data
  found = {}
  found["ptap1"] = judge.judge(judged_cell, mode, "ptap1",
                               [["NMOS", (activ - psd - nwell).interacting(gate).data],
                                ["dantenna", ((nactiv_con & recog_diode) - nwell).data]],
                               ((activ & psd) - nwell).data, contacts)
  found["ntap1"] = judge.judge(judged_cell, mode, "ntap1",
                               [["PMOS", ((activ & psd) & nwell).interacting(gate).data],
                                ["dpantenna", ((pactiv_con & recog_diode) & nwell).data]],
                               ((activ & nwell) - psd).data, contacts)
  holes[judged_cell.cell_index] = found if mode == :flat
end

# One gate's ratios, counted diode and whole net
class GateRecord
  attr_reader :polygon, :ratios
  attr_accessor :diode, :net, :name

  def initialize(polygon)
    @polygon = RBA::Polygon.new(polygon)
    @ratios = {}
  end
end

# The kit's layers and derived layers of the current cell, in the current mode
kit_layers = lambda do
  found = {}
  { "activ" => [1, 0], "gatpoly" => [5, 0], "cont" => [6, 0], "nsd_block" => [7, 21], "psd" => [14, 0],
    "nwell" => [31, 0], "nbulay" => [32, 0], "pwell_block" => [46, 21], "recog_diode" => [99, 31],
    "recog_esd" => [99, 30] }.each { |name, (number, datatype)| found[name] = input(number, datatype) }
  STACK.each { |name, number| found[name] = input(number, 0) }
  found["gate"] = found["gatpoly"] & found["activ"]
  found["poly_on_field"] = found["gatpoly"] - found["activ"]
  found["nactiv_con"] = found["activ"] - found["gatpoly"] - (found["psd"] + found["nsd_block"])
  found["pactiv_con"] = (found["activ"] - found["gatpoly"]) & found["psd"]
  found["dantenna"] = (found["nactiv_con"] & found["recog_diode"]) - found["nwell"]
  found["dpantenna"] = (found["pactiv_con"] & found["recog_diode"]) & found["nwell"]
  found["diode"] = found["nactiv_con"] + found["pactiv_con"]
  found
end

# Gates, poly, contacts and diffusion, connected as the kit connects them for Ant.a and Ant.c
connect_base = lambda do |layers|
  clear_connections
  connect(layers["poly_on_field"], layers["gate"])
  connect(layers["gate"], layers["cont"])
  connect(layers["poly_on_field"], layers["cont"])
  connect(layers["dantenna"], layers["cont"])
  connect(layers["dpantenna"], layers["cont"])
  connect(layers["diode"], layers["cont"])
end

# Flat nets with a gate, counted on the netlist that the connections so far form. A net is counted once for each
# placement of the lowest cell that holds all of it: a net without pins where it is drawn, and a net with pins in
# the cell above, or there when a placement leaves one of its pins unconnected. Placements are counted on the
# layout, because the netlist leaves out a placement of a cell without pins.
count_nets = lambda do |gate|
  extracted = l2n_data
  shapes = gate.data
  layout = extracted.internal_layout
  placed = Hash.new(0)
  placed[extracted.internal_top_cell.cell_index] = 1
  layout.each_cell_top_down do |index|
    next if placed[index] == 0
    layout.cell(index).each_inst { |instance| placed[instance.cell_index] += placed[index] * instance.size }
  end

  gated = {}
  total = 0
  extracted.netlist.each_circuit_bottom_up do |circuit|
    index = circuit.cell_index
    count = 0
    circuit.each_net do |net|
      found = !extracted.shapes_of_net(net, shapes, false).is_empty?
      net.each_subcircuit_pin do |reference|
        break if found
        child = reference.subcircuit.circuit_ref
        inner = child.net_for_pin(reference.pin_id)
        found = inner && gated[[child.cell_index, inner.cluster_id]]
      end
      gated[[index, net.cluster_id]] = found
      count += 1 if found && (net.pin_count == 0 || !circuit.has_refs?)
    end
    circuit.each_subcircuit do |subcircuit|
      child = subcircuit.circuit_ref
      child.each_pin do |pin|
        inner = child.net_for_pin(pin.id)
        count += 1 if inner && gated[[child.cell_index, inner.cluster_id]] && subcircuit.net_for_pin(pin.id).nil?
      end
    end
    total += count * placed[index]
  end
  total
end

nets = 0
gates_read = [0, 0]
judge_antennas = lambda do |top, ptap_holes, ntap_holes|
  # Ratios of each conductor on the nets that the conductors up to it form, hierarchically as the kit's deck
  # runs by default, which is many times faster than flat on an array of slices. KLayout extracts nets from one
  # hierarchical source only, so a layout with several tops is judged flat throughout.
  tops.size == 1 ? deep : flat
  cell(top.name)
  layers = kit_layers.call
  connect_base.call(layers)
  ratios = [evaluate_nets(layers["gate"], { "p" => layers["poly_on_field"], "c" => layers["cont"] },
                          "put('Ant.a', area(p) / area); put('Ant.c', area(c) / area)")]
  ratio = lambda { |names| names.map { |name| "put('#{name}', area(#{name}) / area)" }.join("; ") }
  previous = layers["cont"]
  STACK.map(&:first).each_slice(2) do |metal, via|
    connect(previous, layers[metal])
    previous = layers[metal]
    joined = [metal]

    # Take a metal and the via above it from one extraction when every via lies on the metal, because such a via
    # cannot join two of the metal's nets
    if via && (layers[via] - layers[metal]).is_empty?
      connect(previous, layers[via])
      previous = layers[via]
      joined << via
    end
    ratios << evaluate_nets(layers["gate"], joined.to_h { |name| [name, layers[name]] }, ratio.call(joined))
    next if via.nil? || joined.include?(via)

    connect(previous, layers[via])
    previous = layers[via]
    ratios << evaluate_nets(layers["gate"], { via => layers[via] }, ratio.call([via]))
  end

  # Join the ratios of each gate and keep the gates that come near a limit, so that only these are read one by
  # one. The margin keeps every gate that the exact comparisons below can flag.
  gates = ratios.reduce(:+).merged_props
  ratios.each(&:forget)
  near = lambda { |value| value * (1 - 1e-6) }
  total = lambda { |names| names.map { |name| "value('#{name}')" }.join(" + ") }
  candidates = gates.selected_if(
    "value('Ant.a') > #{near.call(limit['Ant.a'])} || value('Ant.c') > #{near.call(limit['Ant.c'])} || " \
    "#{total.call(METALS)} >= #{near.call([limit['Ant.b'], limit['Ant.e']].min)} || " \
    "#{total.call(VIAS)} >= #{near.call([limit['Ant.d'], limit['Ant.f']].min)}"
  )
  gate_count = gates.data.count
  gates_read[1] += gate_count
  records = {}
  candidates.data.each do |polygon|
    entry = records[RBA::Polygon.new(polygon).to_s] ||= GateRecord.new(polygon)
    entry.ratios.update(polygon.properties)
    gates_read[0] += 1
  end

  # Skip the flat pass when no gate comes near a limit and the layout holds no Recog.diode, which Ant.g to Ant.i
  # need
  gated_nets = count_nets.call(layers["gate"])
  if records.empty? && layers["recog_diode"].is_empty?
    nets += gated_nets
    return
  end

  # Whole nets, named by their labels, and their counted diffusion, judged flat so that every net is one net. A
  # diffusion protects a gate when it is N+ outside NWell in a closed ptap1 ring, P+ inside NWell in a closed
  # ntap1 ring, or a well or substrate tie (N+ inside NWell, P+ outside it), which needs no ring.
  if tops.size == 1
    flat
    cell(top.name)
    layers = kit_layers.call
  end
  ringed = lambda { |layer, found| DRC::DRCLayer.new(self, layer.data.inside(found)) }
  counted = ringed.call(layers["nactiv_con"] - layers["nwell"], ptap_holes) +
            ringed.call(layers["pactiv_con"] & layers["nwell"], ntap_holes) +
            (layers["nactiv_con"] & layers["nwell"]) + (layers["pactiv_con"] - layers["nwell"])
  connect_base.call(layers)
  connect(counted, layers["cont"])
  previous = layers["cont"]
  STACK.each do |name, _|
    connect(previous, layers[name])
    previous = layers[name]
  end
  LABELS.each { |name, number| connect(layers[name], labels(number, 25)) }
  gates_on = Hash.new(0)
  flat_count = 0
  evaluate_nets(layers["gate"], { "d" => counted },
                "put('d', area(d)); put('id', net.cluster_id); put('name', net.name)").data.each do |polygon|
    values = polygon.properties
    gates_on[values["id"]] += 1
    flat_count += 1
    next if records.empty?
    entry = records[RBA::Polygon.new(polygon).to_s] or next
    entry.diode = values["d"]
    entry.net = values["id"]
    entry.name = values["name"].to_s
  end

  if flat_count != gate_count || gates_on.size != gated_nets
    raise "#{DECK}: #{top.name} holds #{gate_count} gates on #{gated_nets} nets in the hierarchical pass and " \
          "#{flat_count} gates on #{gates_on.size} nets in the flat one"
  end

  records.each_value do |entry|
    next if entry.net && entry.ratios.size == STACK.size + 2
    centre = entry.polygon.bbox.center
    raise "#{DECK}: the gate at (#{um.call(centre.x)}, #{um.call(centre.y)}) differs between the hierarchical " \
          "and the flat pass"
  end

  # Flagged gates by rule and layer. Ant.a and Ant.c flag a ratio above the limit by more than 1e-10, as the
  # kit's antenna_check does, and the cumulative rules flag a ratio at or above the limit, as its expressions do.
  flagged = Hash.new { |hash, key| hash[key] = [] }
  records.each_value do |entry|
    [["Ant.a", "GatPoly", "GatPoly over field"], ["Ant.c", "Cont", "Cont"]].each do |rule, layer, what|
      ratio = entry.ratios[rule]
      flagged[[rule, layer]] << [entry, ratio, what] if ratio > limit[rule] + 1e-10
    end
    has_diode = entry.diode > limit["Ant.g"]
    [[METALS, "Ant.b", "Ant.e"], [VIAS, "Ant.d", "Ant.f"]].each do |names, bare, with_diode|
      rule = has_diode ? with_diode : bare
      sum = nil
      names.each do |name|
        sum = sum.nil? ? entry.ratios[name] : sum + entry.ratios[name]
        what = name == names.first ? name : "cumulative #{names.first} to #{name}"
        flagged[[rule, name]] << [entry, sum, what] if sum >= limit[rule]
      end
    end
  end
  nets += gates_on.size

  # One finding for each net, rule and layer, on the gate with the largest ratio
  flagged.each do |(rule, layer), gates|
    worst = gates.group_by { |entry, _, _| entry.net }.values.map { |group| group.max_by { |_, ratio, _| ratio } }
    worst.sort_by { |entry, _, _| [entry.polygon.bbox.bottom, entry.polygon.bbox.left] }.each do |entry, ratio, what|
      centre = entry.polygon.bbox.center
      net = entry.name.empty? ? "net of the gate at (#{um.call(centre.x)}, #{um.call(centre.y)})" : "net #{entry.name}"
      comparison = ["Ant.a", "Ant.c"].include?(rule) ? "above" : "at or above"
      diode = case rule
              when "Ant.b", "Ant.d" then " without a counted diode"
              when "Ant.e", "Ant.f" then " with #{entry.diode.round(4)} um2 of counted diode"
              else ""
              end
      count = gates_on[entry.net]
      database.item(top, rule, layer, entry.polygon,
                    "#{net} with #{count} #{count == 1 ? 'gate' : 'gates'}: #{what} is #{ratio.round(3)} times " \
                    "the gate area, #{comparison} #{rule} #{limit[rule]}#{diode}", ratio)
    end
  end

  # The kit's own rules on the diodes
  ["dantenna", "dpantenna"].each do |name|
    antenna_check(layers["gate"], layers[name], 0).with_area(0, limit["Ant.g"]).data.each do |polygon|
      area = (polygon.area * dbu_um * dbu_um).round(6)
      database.item(top, "Ant.g", name, polygon,
                    "#{name} of #{area} um2 on the net of a gate, below Ant.g #{limit['Ant.g']} um2", area)
    end
  end
  nactiv_con, pactiv_con, nwell = layers["nactiv_con"], layers["pactiv_con"], layers["nwell"]
  nbulay, recog_diode, recog_esd = layers["nbulay"], layers["recog_diode"], layers["recog_esd"]
  nact_nwell = nactiv_con & (nwell + layers["pwell_block"])
  schottky = nbulay & recog_diode & nwell & layers["nsd_block"]
  isolbox = (nbulay.not_outside(recog_diode).not_outside(nact_nwell) +
             recog_diode.not_outside(nbulay).not_outside(nact_nwell)).not_interacting(schottky)
            .interacting(labels(63, 0).texts("[Ii][Ss][Oo][Ll][Bb][Oo][Xx]"))
  (nactiv_con & recog_diode).not(recog_esd).not_interacting(isolbox).and(nwell).data.each do |polygon|
    database.item(top, "Ant.h", "dantenna", polygon, "N+ Activ under Recog.diode inside NWell")
  end
  (pactiv_con & recog_diode).not(recog_esd).not(nwell + layers["pwell_block"]).data.each do |polygon|
    database.item(top, "Ant.i", "dpantenna", polygon, "P+ Activ under Recog.diode outside NWell")
  end
end

# Antennas of each top, in the first run only
if part == 0
  tops.each { |top| judge_antennas.call(top, holes[top.cell_index]["ptap1"], holes[top.cell_index]["ntap1"]) }
end

counts = judge.counts
database.save("guard rings and antennas: judged #{counts['cells']} cells, #{counts['diffusions']} diffusions, " \
              "#{counts['rings']} rings, #{nets} nets; visited #{judge.visits} shapes one by one; " \
              "read #{gates_read[0]} of #{gates_read[1]} gates one by one", $report)
