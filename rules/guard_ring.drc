# frozen_string_literal: true

# every value and layer comes in by -rd, as figtox/ringcheck.py passes them from the rule table

def setting(name)
  value = eval("$#{name}")
  raise "guard_ring.drc: -rd #{name}=... is missing" if value.nil? || value.to_s.strip.empty?

  value.to_s.strip
end

def length(name)
  Float(setting(name))
rescue ArgumentError
  raise "guard_ring.drc: -rd #{name}=#{setting(name)} is not a number"
end

def drawn(name)
  text = setting(name)
  found = %r{\A(\d+)/(\d+)\z}.match(text)
  raise "guard_ring.drc: -rd #{name}=#{text} is not layer/datatype" unless found

  polygons(found[1].to_i, found[2].to_i).merged
end

# input and report
$topcell.to_s.empty? ? source(setting('input')) : source(setting('input'), $topcell)
report('FIGTOX guard rings', setting('report'))
flat
verbose(false)

gr_width = length('gr_width')
gr_gap = length('gr_gap')
gr_well = length('gr_well')
gr_pitch = length('gr_pitch')
gr_closed = length('gr_closed')
gr_isolation = length('gr_isolation')
cnt_a = length('cnt_a')
measure = $measure.to_s == '1'
measure_span = length('measure_span') if measure

# no opening is allowed, so there is no width to compare one with
raise "guard_ring.drc: -rd gr_closed=#{gr_closed}, only 0 is checked" unless gr_closed.zero?

# layers
activ_drw = drawn('activ')
cont_drw = drawn('cont')
psd_drw = drawn('psd')
nwell_drw = drawn('nwell')
thickgateox_drw = drawn('thickgateox')

# rings
ring = activ_drw.with_holes
p_ring = ring.inside(psd_drw)
n_ring = ring.not_inside(psd_drw)
nwell_ring = nwell_drw.with_holes
p_hole = p_ring.holes
n_hole = n_ring.holes
nwell_hole = nwell_ring.holes

# shapes of no ring
activ_loose = activ_drw.without_holes
nwell_loose = nwell_drw.without_holes

# Rule GR.width: Min. Activ width of a guard ring
gr_width_text = "GR.width : Min. Activ width of a guard ring < #{gr_width} um"
ring.width(gr_width.um, euclidian).output('GR.width', gr_width_text)

# Rule GR.gap: Min. space from a guard ring to the Activ, NWell and ThickGateOx it encloses
# the n+ ring sits in its NWell, so that NWell is left out on the n+ ring's side; overlaps are added
# by hand because sep does not report them
gr_gap_text = "GR.gap : Min. space from a guard ring to the Activ, NWell and ThickGateOx it encloses < #{gr_gap} um"
p_inside = activ_drw.or(nwell_drw).or(thickgateox_drw).and(p_hole)
n_inside = activ_drw.or(nwell_drw.not_interacting(n_ring)).or(thickgateox_drw).and(n_hole)
p_ring.sep(p_inside, gr_gap.um, euclidian).output('GR.gap', gr_gap_text)
n_ring.sep(n_inside, gr_gap.um, euclidian).output('GR.gap', gr_gap_text)
ring.and(thickgateox_drw).or(p_ring.and(nwell_loose)).output('GR.gap', gr_gap_text)

if measure
  measure_text = "measure.GR.gap : guard ring gaps below #{gr_gap + measure_span} um"
  p_ring.sep(p_inside, (gr_gap + measure_span).um, euclidian).output('measure.GR.gap', measure_text)
  n_ring.sep(n_inside, (gr_gap + measure_span).um, euclidian).output('measure.GR.gap', measure_text)
end

# Rule GR.well: Min. NWell ring width, and Min. space from a p+ ring to the NWell ring around it
gr_well_text = "GR.well : Min. NWell ring width, and Min. space from a p+ ring to the NWell ring around it < #{gr_well} um"
nwell_ring.width(gr_well.um, euclidian).output('GR.well', gr_well_text)
p_ring.inside(nwell_hole).sep(nwell_ring, gr_well.um, euclidian).output('GR.well', gr_well_text)
p_ring.and(nwell_ring).output('GR.well', gr_well_text)

# Rule GR.pitch: Max. contact pitch along a guard ring
# each contact grows by half the room between two contacts at the pitch, rounded up in dbu, so that
# a row at the pitch just closes and one grid step more leaves a sliver of the ring bare
gr_pitch_text = "GR.pitch : Max. contact pitch along a guard ring > #{gr_pitch} um"
grow = ((gr_pitch / dbu).round - (cnt_a / dbu).round).fdiv(2).ceil
p_ring.not(cont_drw.and(p_ring).sized(grow.dbu)).output('GR.pitch', gr_pitch_text)
n_ring.not(cont_drw.and(n_ring).sized(grow.dbu)).output('GR.pitch', gr_pitch_text)

# Rule GR.closed: Max. opening in a guard ring
# an opening leaves a ring without its hole, so every shape outside the p+ rings' holes that is not
# itself a ring marks it; a layout without a p+ ring is marked whole
gr_closed_text = "GR.closed : Max. opening in a guard ring > #{gr_closed} um"
activ_loose.or(nwell_loose).or(thickgateox_drw).not(p_hole).output('GR.closed', gr_closed_text)
n_ring.not_inside(nwell_ring).output('GR.closed', gr_closed_text)
if p_ring.is_empty?
  no_ring = polygon_layer
  no_ring.insert(extent.is_empty? ? RBA::DBox.new(0, 0, gr_width, gr_width) : extent.bbox)
  no_ring.output('GR.closed', gr_closed_text)
end

# Rule GR.isolation: Min. space from an NWell ring to a p+ ring outside it
# the NWell ring is filled first, so that the p+ ring inside it is not seen
gr_isolation_text = "GR.isolation : Min. space from an NWell ring to a p+ ring outside it < #{gr_isolation} um"
nwell_ring.hulls.sep(p_ring, gr_isolation.um, euclidian).output('GR.isolation', gr_isolation_text)
