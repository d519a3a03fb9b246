* Tree roots as the pulse loads
.include ../cells/lo_tree.spice
xroot1 ph1 root1 vdd 0 lo_tree_root
xroot2 ph2 root2 vdd 0 lo_tree_root
xroot3 ph3 root3 vdd 0 lo_tree_root
xroot4 ph4 root4 vdd 0 lo_tree_root
