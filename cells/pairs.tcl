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

# sdl_mcc4_1
#  Each bit's node pair takes the G rails crossed over (nKh the low rail, nKl the high)
#  and the carry pair below it, so every rail pair, output pair and node pair mirrors
#  rail for rail; P gates one device of each node and mirrors to itself.
dict set sdl::pairs sdl_mcc4_1 [lmap bit {1 2 3 4} {
    set mirror {C0H C0L C1H C1L C2H C2L C3H C3L C4H C4L G0H G0L G1H G1L G2H G2L G3H G3L}
    foreach other {1 2 3 4} {
        if {$other != $bit} {lappend mirror n${other}h n${other}l}
    }
    list nodes [list n${bit}h n${bit}l] mirror $mirror
}]
