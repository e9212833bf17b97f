require "json"

module DrawSlice
  class DrawError < StandardError; end

  LAYERS = {
    "Activ" => [1, 0],
    "GatPoly" => [5, 0],
    "Cont" => [6, 0],
    "nSD" => [7, 0],
    "Metal1" => [8, 0],
    "Metal1.pin" => [8, 2],
    "Metal1.text" => [8, 25],
    "Metal2" => [10, 0],
    "Metal2.pin" => [10, 2],
    "Metal2.text" => [10, 25],
    "pSD" => [14, 0],
    "Via1" => [19, 0],
    "SalBlock" => [28, 0],
    "NWell" => [31, 0],
    "ThickGateOx" => [44, 0],
    "EXTBlock" => [111, 0],
  }

  def self.stop(message)
    raise DrawError, message
  end

  # round halves to even as Python does, so a value on a half nanometre lands where the planner put it
  def self.nm(value)
    (value * 1000).round(half: :even)
  end

  def self.um(value)
    (value / 1000.0).round(3)
  end

  def self.show(rect)
    "[" + rect.map { |value| um(value) }.join(", ") + "]"
  end

  # rule table

  def self.read_rule_table(path)
    begin
      text = File.read(path)
    rescue SystemCallError => error
      stop("cannot read rule table #{path}: #{error.message.sub(/ @ .*/, "")}")
    end
    table = {}
    section = nil
    text.each_line.with_index(1) do |line, number|
      line = line.strip
      next if line.empty? || line.start_with?("#")
      if line =~ /\A\[\s*([^\]]+?)\s*\]\s*(#.*)?\z/
        section = $1
        next
      end
      unless line =~ /\A("(?:[^"\\]|\\.)*"|[A-Za-z0-9_-]+)\s*=\s*(.*)\z/
        stop("rule table #{path} line #{number} is not a NAME = value line")
      end
      next unless section == "rules"
      name = $1.start_with?('"') ? $1[1..-2] : $1
      table[name] = rule_value($2)
    end
    stop("rule table #{path} has no [rules] table") if table.empty?
    table
  end

  def self.rule_value(text)
    return $1 if text =~ /\A"((?:[^"\\]|\\.)*)"\s*(#.*)?\z/
    text = text.sub(/\s*#.*\z/, "").delete("_")
    return Integer(text, 10) if text =~ /\A[+-]?\d+\z/
    return Float(text) if text =~ /\A[+-]?\d+(\.\d+)?([eE][+-]?\d+)?\z/
    text
  end

  class Rules
    attr_reader :grid

    def initialize(table, path)
      @table = table
      @path = path
      @grid = self["grid"]
      DrawSlice.stop("rule 'grid' must be positive") unless @grid > 0
    end

    def value(name)
      DrawSlice.stop("rule '#{name}' is not in the rule table (#{@path})") unless @table.key?(name)
      value = @table[name]
      unless value.is_a?(Numeric)
        DrawSlice.stop("rule '#{name}' has no numeric value in the rule table (#{@path}): #{value.inspect}")
      end
      value.to_f
    end

    def [](name)
      DrawSlice.nm(value(name))
    end

    def area(name)
      (value(name) * 1e6).round(half: :even)
    end

    def length_for_area(name, width)
      up(-(-area(name) / width))
    end

    def up(length)
      -(-length / @grid) * @grid
    end

    def down(length)
      length / @grid * @grid
    end
  end

  # geometry

  class Shapes
    attr_reader :items

    def initialize
      @items = []
    end

    def add(layer, rect)
      if rect[0] >= rect[2] || rect[1] >= rect[3]
        DrawSlice.stop("empty #{layer} shape #{DrawSlice.show(rect)}")
      end
      @items << [layer, rect]
    end

    def bbox
      DrawSlice.union(@items.map { |_, rect| rect })
    end
  end

  def self.grow(rect, dx, dy = dx)
    [rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy]
  end

  def self.union(rects)
    [rects.map { |r| r[0] }.min, rects.map { |r| r[1] }.min,
     rects.map { |r| r[2] }.max, rects.map { |r| r[3] }.max]
  end

  def self.shift(rect, dx, dy)
    [rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy]
  end

  def self.frame(outer, inner)
    [
      [outer[0], outer[1], outer[2], inner[1]],
      [outer[0], inner[3], outer[2], outer[3]],
      [outer[0], inner[1], inner[0], inner[3]],
      [inner[2], inner[1], outer[2], inner[3]],
    ]
  end

  def self.row_of(start, span, size, space, rules)
    count = (span + space) / (size + space)
    return [] if count < 1
    total = count * size + (count - 1) * space
    first = start + rules.down((span - total) / 2)
    (0...count).map { |index| first + index * (size + space) }
  end

  def self.mos_dimensions(rules, hv, lengths)
    r = rules
    # beside a short gate the strip's Metal2 branch passes the gate's Metal2 landing, so the contacts keep clear of it
    gap = [r["Cnt_f"], r.up(r["Mn_a"] + r["Mn_b"] - r["Cnt_a"] / 2 - r.down(lengths.min / 2))].max
    end_length = [r["Act_c"], r["Cnt_c"] + r["Cnt_a"] + gap].max
    inner = [2 * gap + r["Cnt_a"], hv ? r["Gat_b1"] : r["Gat_b"]].max
    pad_high = r["Cnt_a"] + 2 * r["Cnt_d"]
    via_pad = r["V1_a"] + 2 * r["V1_c1"]
    head_gap = [r["Gat_c"], r["Cnt_e"] - r["Cnt_d"],
                r["M1_b"] + r["M1_c1"] - r["Cnt_c"] - (r["Cnt_d"] + r["Cnt_a"] / 2 - via_pad / 2)].max
    {gap: gap, end: end_length, inner: inner, pad_high: pad_high, via_pad: via_pad,
     head_gap: r.up(head_gap), strip_metal: r["Cnt_a"] + 2 * r["M1_c1"]}
  end

  # shapes drawn with their heads up, turned over for heads at the bottom and moved to (x, y)
  def self.oriented(local, x, y, height, head)
    shapes = Shapes.new
    local.items.each do |layer, rect|
      rect = [rect[0], height - rect[3], rect[2], height - rect[1]] if head == "bottom"
      shapes.add(layer, shift(rect, x, y))
    end
    shapes
  end

  def self.mos(rules, kind, hv, x, y, w, lengths, gate_nets, strip_nets, head, strip_vias)
    r = rules
    if strip_nets.length != lengths.length + 1 || gate_nets.length != lengths.length
      stop("strips must be one more than gates")
    end
    stop("strip_vias must name every strip") if strip_vias.length != strip_nets.length
    size = mos_dimensions(r, hv, lengths)
    cut, enclosure = r["Cnt_a"], r["Cnt_c"]
    via, via_half = r["V1_a"], r["V1_a"] / 2
    landing_half = r["Mn_a"] / 2

    lefts = []
    position = size[:end]
    lengths.each do |length|
      lefts << position
      position += length + size[:inner]
    end
    width = position - size[:inner] + size[:end]
    local = Shapes.new
    local.add("Activ", [0, 0, width, w])

    cuts = row_of(enclosure, w - 2 * enclosure, cut, r["Cnt_b"], r)
    stop(format("w %.3f um holds no contact", w / 1000.0)) if cuts.empty?
    strip_top = cuts[-1] + cut + r["M1_c1"]
    strip_bottom = [cuts[0] - r["M1_c1"], strip_top - r.length_for_area("M1_d", size[:strip_metal])].min
    strip_nets.each_index do |index|
      if index == 0
        left = size[:end] - size[:gap] - cut
      elsif index == lengths.length
        left = lefts[-1] + lengths[-1] + size[:gap]
      else
        right_of_gate = lefts[index - 1] + lengths[index - 1]
        left = right_of_gate + r.down((size[:inner] - cut) / 2)
      end
      centre = left + cut / 2
      cuts.each { |bottom| local.add("Cont", [left, bottom, left + cut, bottom + cut]) }
      half = size[:strip_metal] / 2
      local.add("Metal1", [centre - half, strip_bottom, centre + half, strip_top])
      next unless strip_vias[index]
      via_top = strip_top - r["V1_c1"]
      local.add("Via1", [centre - via_half, via_top - via, centre + via_half, via_top])
      local.add("Metal2", [centre - landing_half, via_top - via - r["V1_c1"], centre + landing_half, via_top])
    end

    pad_bottom = w + size[:head_gap]
    pad_top = pad_bottom + size[:pad_high]
    contact_bottom = pad_bottom + r["Cnt_d"]
    contact_centre = contact_bottom + cut / 2
    pad_half = size[:via_pad] / 2
    lefts.zip(lengths).each_with_index do |(left, length), index|
      local.add("GatPoly", [left, -r["Gat_c"], left + length, pad_top])
      centre = left + r.down(length / 2)
      if length < cut + 2 * r["Cnt_d"]
        half = (cut + 2 * r["Cnt_d"]) / 2
        local.add("GatPoly", [centre - half, pad_bottom, centre + half, pad_top])
      end
      if index + 1 < lengths.length && gate_nets[index + 1] == gate_nets[index]
        local.add("GatPoly", [left, pad_bottom, lefts[index + 1] + lengths[index + 1], pad_top])
      end
      local.add("Cont", [centre - cut / 2, contact_bottom, centre + cut / 2, contact_bottom + cut])
      pad_long = [size[:via_pad], r.length_for_area("M1_d", size[:via_pad])].max
      local.add("Metal1", [centre - pad_half, contact_centre - pad_half,
                           centre + pad_half, contact_centre - pad_half + pad_long])
      local.add("Via1", [centre - via_half, contact_centre - via_half, centre + via_half, contact_centre + via_half])
      local.add("Metal2", [centre - landing_half, contact_centre - via_half - r["V1_c1"],
                           centre + landing_half, contact_centre + via_half + r["V1_c1"]])
    end

    if kind == "pmos"
      along = hv ? r["pSD_i1"] : r["pSD_i"]
      local.add("pSD", [-r["pSD_c"], -along, width + r["pSD_c"], [w + along, pad_top].max])
    end

    oriented(local, x, y, w, head)
  end

  def self.rppd(rules, x, y, w, l, nets, head)
    r = rules
    stop("a resistor has two terminals") if nets.length != 2
    cut = r["Cnt_a"]
    end_length = r["Cnt_d"] + cut + r["Rppd_c"]
    poly = [0, 0, 2 * end_length + l, w]
    local = Shapes.new
    local.add("GatPoly", poly)
    local.add("SalBlock", [end_length, -r["Sal_c"], end_length + l, w + r["Sal_c"]])
    local.add("EXTBlock", grow(poly, r["Rppd_d"]))
    local.add("pSD", grow(poly, r["Rppd_b"]))

    cuts = row_of(r["Cnt_d"], w - 2 * r["Cnt_d"], cut, r["Cnt_b"], r)
    stop(format("w %.3f um holds no contact", w / 1000.0)) if cuts.empty?
    metal = cut + 2 * r["M1_c1"]
    strip_top = cuts[-1] + cut + r["M1_c1"]
    strip_bottom = [cuts[0] - r["M1_c1"], strip_top - r.length_for_area("M1_d", metal)].min
    via, via_half = r["V1_a"], r["V1_a"] / 2
    landing_half = r["Mn_a"] / 2
    [r["Cnt_d"], poly[2] - r["Cnt_d"] - cut].each do |left|
      centre = left + cut / 2
      cuts.each { |bottom| local.add("Cont", [left, bottom, left + cut, bottom + cut]) }
      local.add("Metal1", [centre - metal / 2, strip_bottom, centre + metal / 2, strip_top])
      via_top = strip_top - r["V1_c1"]
      local.add("Via1", [centre - via_half, via_top - via, centre + via_half, via_top])
      local.add("Metal2", [centre - landing_half, via_top - via - r["V1_c1"], centre + landing_half, via_top])
    end

    oriented(local, x, y, w, head)
  end

  def self.ring(rules, kind, hv, inner, width)
    r = rules
    shapes = Shapes.new
    outer = grow(inner, width)
    frame(outer, inner).each do |rect|
      shapes.add("Activ", rect)
      shapes.add("Metal1", rect)
    end
    cut, space = r["Cnt_a"], r["Cnt_b"]
    offset = r.down((width - cut) / 2)
    [outer[1] + offset, inner[3] + offset].each do |y0|
      row_of(outer[0] + r["Cnt_c"], outer[2] - outer[0] - 2 * r["Cnt_c"], cut, space, r).each do |x0|
        shapes.add("Cont", [x0, y0, x0 + cut, y0 + cut])
      end
    end
    [outer[0] + offset, inner[2] + offset].each do |x0|
      row_of(inner[1] + space, inner[3] - inner[1] - 2 * space, cut, space, r).each do |y0|
        shapes.add("Cont", [x0, y0, x0 + cut, y0 + cut])
      end
    end
    if kind == "ptap"
      frame(grow(outer, r["pSD_c1"]), grow(inner, -r["pSD_c1"])).each { |rect| shapes.add("pSD", rect) }
    end
    shapes.add("ThickGateOx", grow(outer, r["TGO_a"])) if hv
    shapes.add("NWell", grow(outer, hv ? r["NW_e1"] : r["NW_e"])) if kind == "ntap"
    shapes
  end

  def self.band(rules, x0, x1, y0, y1, edge, past)
    r = rules
    shapes = Shapes.new
    inset = r["pSD_c1"]
    shapes.add("Activ", [x0 + inset, y0, x1 - inset, y1])
    shapes.add("Metal1", [x0 + inset, y0, x1 - inset, y1])
    below, above = edge == "bottom" ? [past, inset] : [inset, past]
    shapes.add("pSD", [x0, y0 - below, x1, y1 + above])
    cut = r["Cnt_a"]
    row = row_of(y0 + r["Cnt_c"], y1 - y0 - 2 * r["Cnt_c"], cut, r["Cnt_b"], r)
    row_of(x0 + inset + r["Cnt_c"], x1 - x0 - 2 * inset - 2 * r["Cnt_c"], cut, r["Cnt_b"], r).each do |x|
      row.each { |y| shapes.add("Cont", [x, y, x + cut, y + cut]) }
    end
    shapes
  end

  def self.via_array(rules, region)
    r = rules
    shapes = Shapes.new
    cut = r["V1_a"]
    xs = row_of(region[0], region[2] - region[0], cut, r["V1_b"], r)
    ys = row_of(region[1], region[3] - region[1], cut, r["V1_b"], r)
    if xs.length > r.value("V1_b1_nr") && ys.length > r.value("V1_b1_nr")
      xs = row_of(region[0], region[2] - region[0], cut, r["V1_b1"], r)
      ys = row_of(region[1], region[3] - region[1], cut, r["V1_b1"], r)
    end
    stop("no Via1 fits in #{show(region)}") if xs.empty? || ys.empty?
    xs.each do |x|
      ys.each { |y| shapes.add("Via1", [x, y, x + cut, y + cut]) }
    end
    shapes
  end

  # plan fields

  class Primitive
    attr_reader :index, :type

    def initialize(entry, index)
      @index = index
      DrawSlice.stop("primitive #{index} is not an object") unless entry.is_a?(Hash)
      @entry = entry
      @type = entry["type"]
      DrawSlice.stop("primitive #{index} has no type") unless @type.is_a?(String)
    end

    def label
      name = @entry["name"].is_a?(String) ? " #{@entry['name']}" : ""
      "primitive #{@index} (#{@type}#{name})"
    end

    def field(name)
      DrawSlice.stop("#{label} has no field '#{name}'") unless @entry.key?(name)
      @entry[name]
    end

    def bad(name, what)
      DrawSlice.stop("#{label} field '#{name}' is not #{what}")
    end

    def nm(name)
      value = field(name)
      bad(name, "a number") unless value.is_a?(Numeric)
      DrawSlice.nm(value)
    end

    def rect(name)
      value = field(name)
      bad(name, "a list of 4 numbers") unless value.is_a?(Array) && value.length == 4 &&
                                               value.all? { |v| v.is_a?(Numeric) }
      value.map { |v| DrawSlice.nm(v) }
    end

    def lengths(name)
      value = field(name)
      bad(name, "a list of numbers") unless value.is_a?(Array) && !value.empty? &&
                                            value.all? { |v| v.is_a?(Numeric) }
      value.map { |v| DrawSlice.nm(v) }
    end

    def nets(name)
      value = field(name)
      bad(name, "a list of net names") unless value.is_a?(Array) && value.all? { |v| v.is_a?(String) }
      value
    end

    def flags(name)
      value = field(name)
      bad(name, "a list of true/false") unless value.is_a?(Array) && value.all? { |v| v == true || v == false }
      value
    end

    def flag(name)
      value = field(name)
      bad(name, "true or false") unless value == true || value == false
      value
    end

    def choice(name, allowed)
      value = field(name)
      bad(name, "one of #{allowed.join(', ')}") unless allowed.include?(value)
      value
    end
  end

  # drawing

  def self.shapes_of(item, rules)
    case item.type
    when "band"
      band(rules, item.nm("x"), item.nm("x1"), item.nm("y"), item.nm("y1"),
           item.choice("edge", %w[bottom top]), item.nm("past"))
    when "ring"
      ring(rules, item.choice("kind", %w[ptap ntap]), item.flag("hv"), item.rect("inner"), item.nm("width"))
    when "mos"
      mos(rules, item.choice("kind", %w[nmos pmos]), item.flag("hv"), item.nm("x"), item.nm("y"), item.nm("w"),
          item.lengths("lengths"), item.nets("gate_nets"), item.nets("strip_nets"),
          item.choice("head", %w[top bottom]), item.flags("strip_vias"))
    when "rppd"
      rppd(rules, item.nm("x"), item.nm("y"), item.nm("w"), item.nm("l"), item.nets("nets"),
           item.choice("head", %w[top bottom]))
    when "via1"
      via_array(rules, item.rect("region"))
    when "wire"
      shapes = Shapes.new
      shapes.add(item.choice("layer", %w[Metal1 Metal2]), item.rect("rect"))
      shapes
    when "pin"
      shapes = Shapes.new
      shapes.add(item.choice("layer", %w[Metal1 Metal2]) + ".pin", item.rect("rect"))
      shapes
    else
      stop("#{item.label} has an unknown type")
    end
  end

  def self.read_plan(path)
    begin
      text = File.read(path)
    rescue SystemCallError => error
      stop("cannot read plan #{path}: #{error.message.sub(/ @ .*/, "")}")
    end
    begin
      plan = JSON.parse(text)
    rescue JSON::ParserError => error
      stop("plan #{path} is not valid JSON: #{error.message.lines.first.to_s.strip[0, 80]}")
    end
    stop("plan #{path} is not a JSON object") unless plan.is_a?(Hash)
    unless plan["cell"].is_a?(String) && !plan["cell"].empty?
      stop("plan #{path} has no cell name")
    end
    stop("plan #{path} has no list of primitives") unless plan["primitives"].is_a?(Array)
    plan
  end

  def self.draw(plan_path, rules_path, out)
    stop("no plan given (-rd plan=FILE)") if plan_path.to_s.empty?
    stop("no rule table given (-rd rules=FILE)") if rules_path.to_s.empty?
    stop("no output given (-rd out=FILE)") if out.to_s.empty?
    rules = Rules.new(read_rule_table(rules_path), rules_path)
    plan = read_plan(plan_path)

    layout = RBA::Layout.new
    layout.dbu = 0.001
    top = layout.create_cell(plan["cell"])
    indices = {}
    layer_of = lambda do |name|
      indices[name] ||= layout.layer(RBA::LayerInfo.new(*LAYERS.fetch(name)))
    end

    plan["primitives"].each_with_index do |entry, index|
      primitive = Primitive.new(entry, index)
      begin
        shapes = shapes_of(primitive, rules)
      rescue DrawError => error
        raise if error.message.start_with?(primitive.label)
        stop("#{primitive.label}: #{error.message}")
      end
      drawn = shapes.bbox
      planned = primitive.rect("bbox")
      if drawn != planned
        stop("#{primitive.label} draws #{show(drawn)}, the plan reserved #{show(planned)}")
      end
      shapes.items.each do |layer, rect|
        top.shapes(layer_of.call(layer)).insert(RBA::Box.new(*rect))
      end
      next unless primitive.type == "pin"

      net = primitive.field("net")
      primitive.bad("net", "a net name") unless net.is_a?(String) && !net.empty?
      rect = shapes.items[0][1]
      position = RBA::Trans.new(RBA::Vector.new((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2))
      top.shapes(layer_of.call(primitive.field("layer") + ".text")).insert(RBA::Text.new(net, position))
    end

    # write beside the target and rename, so a failed write leaves no partial GDS behind
    partial = "#{out}.partial"
    options = RBA::SaveLayoutOptions.new
    options.format = "GDS2"
    begin
      layout.write(partial, options)
      File.rename(partial, out)
    rescue StandardError => error
      File.delete(partial) if File.exist?(partial)
      stop("cannot write #{out}: #{error.message.lines.first.to_s.strip}")
    end
  end
end

begin
  DrawSlice.draw($plan, $rules, $out)
rescue DrawSlice::DrawError => error
  $stderr.puts "draw_slice: error: #{error.message}"
  exit(1)
end
