# Parts that the library's decks share: their stated values, the layout they read and the report database they
# write. Each deck loads this file from its own folder, so the file travels with the decks.

module DeckCommon
  # Raise, naming the deck, unless every one of the -rd values is given
  def self.require_values(deck, names)
    missing = names.select do |name|
      value = eval("$#{name}")
      value.nil? || value.to_s.strip.empty?
    end
    missing.empty? || raise("#{deck}: no -rd #{missing.join(', ')}")
  end

  def self.number(deck, name, text)
    Float(text)
  rescue ArgumentError, TypeError
    raise "#{deck}: -rd #{name}=#{text} is not a number"
  end

  def self.positive(deck, name, text)
    value = number(deck, name, text)
    value > 0 || raise("#{deck}: -rd #{name}=#{text} is not positive")
    value
  end

  # The layout of -rd input and its top cells, or the one cell that -rd topcell names
  def self.read_layout(deck)
    ["input", "report"].each do |name|
      eval("$#{name}").to_s.strip.empty? && raise("#{deck}: no -rd #{name}")
    end
    File.file?($input) || raise("#{deck}: no such layout #{$input}")
    layout = RBA::Layout.new
    layout.read($input)
    tops = layout.top_cells
    tops.empty? && raise("#{deck}: #{$input} has no cells")
    topcell = $topcell.to_s.strip
    unless topcell.empty?
      layout.has_cell?(topcell) || raise("#{deck}: #{$input} has no cell #{topcell}")
      tops = [layout.cell(topcell)]
    end
    [layout, tops]
  end

  # Least and greatest height of a slice's prBoundary in um, from -rd slice_heights=LOW,HIGH
  def self.slice_heights(deck)
    text = $slice_heights.to_s.strip
    text.empty? && raise("#{deck}: no -rd slice_heights")
    parts = text.split(",", -1)
    parts.size == 2 || raise("#{deck}: -rd slice_heights=#{text} is not two heights LOW,HIGH")
    low, high = parts.map { |part| positive(deck, "slice_heights", part.strip) }
    low <= high || raise("#{deck}: -rd slice_heights=#{text} has LOW above HIGH")
    [low, high]
  end

  # Heights of the merged pieces of a cell's own prBoundary (189/4), in database units
  def self.outline_heights(layout, cell)
    boundary = layout.find_layer(189, 4)
    return [] if boundary.nil?
    RBA::Region.new(cell.shapes(boundary)).merged.each.map { |polygon| polygon.bbox.height }
  end

  # A slice is a cell with its own prBoundary, every piece of which has a slice's height (in database units), so
  # that slices drawn flat into a cell make it one as well
  def self.slice?(layout, cell, heights)
    found = outline_heights(layout, cell)
    !found.empty? && found.all? { |height| height >= heights[0] && height <= heights[1] }
  end

  # A report database with one category for each rule, split into subcategories by kind of finding, and a cell
  # for each cell with a finding, placed in its parents
  class Report
    def initialize(name, deck, layout, top, descriptions)
      @layout = layout
      @dbu_um = layout.dbu
      @rdb = RBA::ReportDatabase.new(name)
      @rdb.generator = deck
      @rdb.original_file = $input
      @rdb.top_cell_name = top.name
      @categories = {}
      descriptions.each do |rule, text|
        category = @rdb.create_category(rule)
        category.description = text
        @categories[rule] = category
      end
      @cells = {}
    end

    def item(cell, rule, name, shape, text, measured = nil)
      item = @rdb.create_item(rdb_cell(cell).rdb_id, subcategory(rule, name).rdb_id)
      item.add_value(shape.to_dtype(@dbu_um))
      item.add_value(text)
      item.add_value(measured.to_f) unless measured.nil?
    end

    def save(description, path)
      @rdb.description = description
      @rdb.save(path)
    end

    private

    def subcategory(rule, name)
      @categories["#{rule}/#{name}"] ||= @rdb.create_category(@categories[rule], name)
    end

    # Create the parents' entries first, because KLayout reads a reference only to a cell written before it
    def rdb_cell(cell)
      @cells[cell.cell_index] ||= begin
        references = []
        seen = []
        cell.each_parent_inst do |parent|
          index = parent.parent_cell_index
          next if seen.include?(index)
          seen << index
          references << RBA::RdbReference.new(parent.child_inst.dcplx_trans, rdb_cell(@layout.cell(index)).rdb_id)
        end
        entry = @rdb.create_cell(cell.name)
        references.each { |reference| entry.add_reference(reference) }
        entry
      end
    end
  end
end
