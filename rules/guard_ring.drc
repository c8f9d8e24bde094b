# Guard-ring deck

verbose(false)
load(File.join(File.dirname(File.expand_path(__FILE__)), "deck_common.rb"))
load(File.join(File.dirname(File.expand_path(__FILE__)), "ring_judge.rb"))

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

# Time of each step on stderr, with -rd verbose=1
verbose_text = $verbose.to_s.strip
["", "0", "1"].include?(verbose_text) || raise("guard_ring.drc: -rd verbose=#{$verbose} is not 0 or 1")
timing = verbose_text == "1"

# Read the layout
layout, tops = DeckCommon.read_layout("guard_ring.drc")
source(layout, tops.first.name)
dbu_um = layout.dbu

# Cells below the tops are judged alone, with their own subtree, from the bottom up, before each top is judged
# flat. A finding is reported in the lowest cell that gives it, and a cell above reports only what it adds.
called = {}
tops.each { |top| top.called_cells.each { |index| called[index] = true } }
below = []
layout.each_cell_bottom_up { |index| below << index if called[index] }
judged = below.map { |index| [layout.cell(index), :alone] } + tops.map { |top| [top, :flat] }

# Report database with the rule categories, each split by device or ring side
database = DeckCommon::Report.new("guard_ring", "guard_ring.drc", layout, tops.first, {
  "GR.closed" => "device Activ not inside the hole of a closed tap ring of its kind (ptap1 around NMOS, ntap1 around PMOS)",
  "GR.width" => "tap ring narrower than #{ring_width_um} um, measured outward from the hole",
  "GR.pitch" => "ring contacts farther apart than #{pitch_um} um centre to centre along a side"
})

# Each cell's rings of both kinds, NMOS in ptap1 and PMOS in ntap1
judge = RingJudge.new(database, ring_width_um, pitch_um, contact_um, dbu_um, parts, part)
cell_seconds = Hash.new(0.0)
judged.each do |judged_cell, mode|
  started = Process.clock_gettime(Process::CLOCK_MONOTONIC)
  judge.count_cell
  cell(judged_cell.name)
  activ = input(1, 0)
  gatpoly = input(5, 0)
  cont = input(6, 0)
  psd = input(14, 0)
  nwell = input(31, 0)
  contacts = cont.data

  # Split Activ once by pSD and NWell, and derive the devices only where a tap can ring them, because a cell
  # judged alone without a tap of a kind leaves its devices to the cells above it
  gate = nil
  n_activ = activ - psd
  p_activ = activ & psd
  kinds = [["ptap1", "NMOS", -> { p_activ - nwell }, -> { n_activ - nwell }],
           ["ntap1", "PMOS", -> { n_activ & nwell }, -> { p_activ & nwell }]]
  kinds.each do |tie, name, tap, device_activ|
    tap_data = tap.call.data
    if mode == :alone && tap_data.is_empty?
      devices = RBA::Region.new
    else
      gate ||= gatpoly & activ
      devices = device_activ.call.interacting(gate).data
    end
    judge.judge(judged_cell, mode, tie, [[name, devices]], tap_data, contacts)
  end
  cell_seconds[judged_cell.name] += Process.clock_gettime(Process::CLOCK_MONOTONIC) - started
end

if timing
  judge.lap("layers")
  $stderr.puts("guard_ring.drc: time by step, part #{part} of #{parts}, visited #{judge.visits} shapes")
  judge.timing_lines.each { |line| $stderr.puts("  #{line}") }
  $stderr.puts("guard_ring.drc: slowest cells")
  cell_seconds.sort_by { |name, seconds| [-seconds, name] }.first(5).each do |name, seconds|
    $stderr.puts(format("  %-30s %9.2f s", name, seconds))
  end
end
database.save("guard rings: judged #{judge.counts['cells']} cells, #{judge.counts['diffusions']} diffusions, #{judge.counts['rings']} rings; " \
              "visited #{judge.visits} shapes one by one", $report)
