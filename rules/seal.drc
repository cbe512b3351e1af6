# frozen_string_literal: true

# the layers come in by -rd, as figtox/chip/sealcheck.py passes them from the rule table

def setting(name)
  value = eval("$#{name}")
  raise "seal.drc: -rd #{name}=... is missing" if value.nil? || value.to_s.strip.empty?

  value.to_s.strip
end

def seal_layers
  setting('layers').split(',').map do |pair|
    found = %r{\A([\w.]+)=(\d+)/(\d+)\z}.match(pair.strip)
    raise "seal.drc: -rd layers holds #{pair.strip.inspect}, not NAME=layer/datatype" unless found

    [found[1], found[2].to_i, found[3].to_i]
  end
end

# input and report
layers = seal_layers
$topcell.to_s.empty? ? source(setting('input')) : source(setting('input'), $topcell)
report('FIGTOX seal ring', setting('report'))
flat
verbose(false)

# Rule per layer: one polygon with one hole
# an opening of one grid step keeps every width and space, and only takes the hole away; a missing
# layer is marked over the whole layout
layers.each do |name, number, datatype|
  text = "#{name} : the seal ring's #{name} is one closed ring, one polygon with one hole"
  shapes = polygons(number, datatype).merged
  if shapes.is_empty?
    missing = polygon_layer
    missing.insert(extent.is_empty? ? RBA::DBox.new(0, 0, 1, 1) : extent.bbox)
    missing.output(name, text)
  elsif shapes.count != 1 || shapes.holes.count != 1
    shapes.output(name, text)
  else
    polygon_layer.output(name, text)
  end
end
