# Equalised node pairs of every cell
# Each pair names its two nodes and a mirror map of nets, read both ways (X<->Y);
# a net left out of the map mirrors to itself.
namespace eval sdl {
    variable pairs [dict create]
}

# sdl_and2_1
#  nqh and nql are shorted by N3 during precharge. The tree of nqh takes AL as source
#  and gate where the tree of nql takes AH, so the inputs mirror rail for rail.
dict set sdl::pairs sdl_and2_1 {
    {nodes {nqh nql} mirror {QH QL AL AH BL BH}}
}

# sdl_xor2_1
#  The tree is its own image under BH <-> BL with QH <-> QL; AH and AL gate one device
#  of each node, so they mirror to themselves.
dict set sdl::pairs sdl_xor2_1 {
    {nodes {nqh nql} mirror {QH QL BL BH}}
}
