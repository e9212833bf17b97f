<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Anpitch slice QA: guard rings, oxide, edges, margins, straps and tracks</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text># every compared value comes from the driver as -rd name=value, in um, except the NWell edge margin,
# which is half of NW_b1 as the kit's own rule file gives it
require "json"

def given(name)
  text = eval("$#{name}")
  raise "slice_qa: variable #{name} is not given" if text.nil?
  text
end

def length(name)
  Float(given(name))
rescue ArgumentError
  raise "slice_qa: variable #{name} is not a length: #{given(name)}"
end

def count(name)
  Integer(given(name), 10)
rescue ArgumentError
  raise "slice_qa: variable #{name} is not a whole number: #{given(name)}"
end

# comma-separated entries of colon-separated fields, "-" for none
def entries(name, fields)
  text = given(name).strip
  return [] if text == "-"
  text.split(",").map do |entry|
    parts = entry.split(":")
    raise "slice_qa: variable #{name} entry '#{entry}' needs #{fields} fields" unless parts.size == fields
    parts
  end
end

def span(text, name)
  Float(text)
rescue ArgumentError
  raise "slice_qa: variable #{name} holds '#{text}', which is not a length"
end

# a positive length of the kit's rule file, in um
def kit_rule(rules, name, path)
  value = rules[name]
  raise "slice_qa: kit rule file #{path} has no rule #{name}" if value.nil?
  unless value.is_a?(Numeric) &amp;&amp; value.to_f.finite? &amp;&amp; value &gt; 0
    raise "slice_qa: kit rule #{name} in #{path} is not a positive length: #{value.inspect}"
  end
  value.to_f
end

def read_kit_rules(path)
  raise "slice_qa: no kit rule file #{path}" unless File.file?(path)
  begin
    data = JSON.parse(File.read(path))
  rescue JSON::ParserError, EncodingError =&gt; error
    raise "slice_qa: kit rule file #{path} is garbled: #{error.message.lines.first.to_s.strip}"
  end
  rules = data.is_a?(Hash) ? data["drc_rules"] : nil
  raise "slice_qa: kit rule file #{path} has no drc_rules object" unless rules.is_a?(Hash)
  rules
end

# rounded up to the grid, keeping a value on the grid up to float noise
def snap_up(value, grid)
  steps = value / grid
  steps = (steps - steps.round).abs &lt;= 1e-6 ? steps.round : steps.ceil
  (steps * grid).round(6)
end

def area(x0, y0, x1, y1)
  layer = polygon_layer
  layer.insert(RBA::DBox.new(x0, y0, x1, y1))
  layer
end

def layer_of(region)
  DRC::DRCLayer::new(self, region)
end

grid = length("grid")
width = length("width")
height = length("height")
margin = length("margin")
kit_file = given("kit_rules")
kit_values = read_kit_rules(kit_file)
nwell_edge = snap_up(kit_rule(kit_values, "NW_b1", kit_file) / 2, kit_rule(kit_values, "grid", kit_file))
band_width = length("band_width")
tie_inset = length("tie_inset")
psd_past = length("psd_past")
band_net = given("band_net")
hv_gates = count("hv_gates")
lv_gates = count("lv_gates")
straps = entries("straps", 3).map { |net, x0, x1| [net, span(x0, "straps"), span(x1, "straps")] }
pins = entries("pins", 4).map { |net, x0, x1, edge| [net, span(x0, "pins"), span(x1, "pins"), edge] }
free = entries("free", 2).map { |x0, x1| [span(x0, "free"), span(x1, "free")] }
ring_nets = {}
entries("rings", 3).each { |kind, oxide, net| (ring_nets[[kind, oxide]] ||= []) &lt;&lt; net }
pins.each do |_, _, _, edge|
  raise "slice_qa: pin edge '#{edge}' is not bottom or top" unless %w[bottom top].include?(edge)
end

gds = given("gds")
raise "slice_qa: no layout #{gds}" unless File.file?(gds)
source(gds)
report("slice QA of #{given('cell')}", given("report"))
deep

# layers
activ = input(1, 0)
poly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
metal2 = input(10, 0)
metal2_pin = input(10, 2)
metal2_text = labels(10, 25)
psd = input(14, 0)
via1 = input(19, 0)
nwell = input(31, 0)
oxide = input(44, 0)

# nets named by the strap and pin labels, on metal only
connect(metal1, via1)
connect(via1, metal2)
connect(metal2, metal2_text)
netlist
top = l2n_data.netlist.top_circuit

def shapes_on(nets, layer, top)
  region = RBA::Region::new
  nets.each do |name|
    net = top.net_by_name(name)
    region += l2n_data.shapes_of_net(net, layer.data, true) if net
  end
  layer_of(region)
end

# devices, taps and rings
gates = activ.and(poly)
mos = activ.interacting(gates)
taps = {
  "ptap" =&gt; activ.and(psd).not(nwell).merged,
  "ntap" =&gt; activ.not(psd).and(nwell).merged,
}
rings = taps.transform_values { |layer| layer.with_holes(1, nil) }
inside_rings = {
  "ptap" =&gt; mos.not_interacting(nwell),
  "ntap" =&gt; mos.interacting(nwell),
}

inside_rings.map { |kind, devices| devices.not_inside(rings[kind].holes) }.inject(:+)
  .output("guard_ring", "MOS diffusion outside a closed guard ring of its kind")

all_rings = rings["ptap"] + rings["ntap"]
(all_rings.not(metal1) + all_rings.not_interacting(cont))
  .output("ring_metal", "guard ring Activ without Metal1 over it, or without a contact")

wrong_net = polygon_layer
rings.each do |kind, layer|
  { "hv" =&gt; layer.interacting(oxide), "lv" =&gt; layer.not_interacting(oxide) }.each do |thickness, subset|
    nets = ring_nets[[kind, thickness]] || []
    wrong_net += subset.not_interacting(shapes_on(nets, metal1, top))
  end
end
wrong_net.output("ring_net", "guard ring Metal1 not on the strap net of its group")

# gate oxide
thick = gates.inside(oxide)
thin = gates.outside(oxide)
oxide_errors = gates.overlapping(oxide).not_inside(oxide)

# a ring under ThickGateOx holds hv gates only, any other ring lv gates only
oxide_errors += thin.inside(all_rings.interacting(oxide).holes)
oxide_errors += thick.inside(all_rings.not_interacting(oxide).holes)
if thick.count != hv_gates || thin.count != lv_gates
  if thick.count &gt; hv_gates
    oxide_errors += thick
  elsif thin.count &gt; lv_gates
    oxide_errors += thin
  else
    oxide_errors += area(0, 0, width, height)
  end
end
oxide_errors.output("thick_oxide",
                    "ThickGateOx does not cover exactly the sg13_hv gates (#{hv_gates} hv, #{lv_gates} lv expected)")

# edges
far = width + height
(nwell.and(area(-far, -far, far, nwell_edge)) + nwell.and(area(-far, height - nwell_edge, far, far)))
  .output("nwell_edge", "NWell closer than #{format('%.3f', nwell_edge)} um, half of the kit's NW_b1, " \
                        "to the top or bottom edge")

band_metal = shapes_on([band_net], metal1, top)
tie = activ.and(psd)
band_errors = polygon_layer
[[0.0, band_width, -psd_past, 0.0], [height - band_width, height, height, height + psd_past]].each do |y0, y1, p0, p1|
  strip = area(margin + tie_inset, y0, width - margin - tie_inset, y1)
  band_errors += strip.not(tie) + strip.not(band_metal) + strip.not_interacting(cont)
  band_errors += area(margin, p0, width - margin, p1).not(psd)
end
band_errors.output("edge_band", "#{band_net} tie band missing along an edge or its pSD not past the edge")

drawn = layers.map { |info| input(info.layer, info.datatype) }.inject(:+)
(drawn.and(area(-far, -far, margin, far)) + drawn.and(area(width - margin, -far, far, far)))
  .output("side_margin", "shape within #{margin} um of a side edge")

# straps, pins and free columns
strap_errors = polygon_layer
straps.each do |net, x0, x1|
  strap_errors += area(x0, 0, x1, height).not(shapes_on([net], metal2, top))
end
strap_errors.output("strap", "strap column not covered by Metal2 of its net over the full height")

pin_errors = polygon_layer
pins.group_by(&amp;:first).each do |net, places|
  labelled = metal2_pin.interacting(metal2_text.texts(net))
  columns = places.map { |_, x0, x1, _| area(x0, 0, x1, height) }.inject(:+)
  pin_errors += labelled.not(columns)
  places.each do |_, x0, x1, edge|
    y0 = edge == "bottom" ? 0.0 : height - grid
    pin_errors += area(x0, y0, x1, y0 + grid).not(labelled)
  end
end
pin_errors.output("port_pin", "port pin off its track or not on its edge")

free.map { |x0, x1| metal2.and(area(x0, 0, x1, height)) }.inject(polygon_layer, :+)
  .output("free_track", "Metal2 in a column the cell does not use")
</text>
</klayout-macro>
