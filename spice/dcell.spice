.subckt dcell x t out vbp vbpc vdd vss

* junction areas as drawn, every device in two fingers, the small one on a shared drain and the large ones in pairs on shared sources

* pair a, small device on x
xtaila taila vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=7.92 as=7.92 pd=49.32 ps=49.32 $ 4 uA, 144 um2 for a 0.7% current spread, w/l 4 kept for the headroom at ss cold
xcasca sourcea vbpc taila vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=3.12 as=3.12 pd=17.56 ps=17.56 $ wide and short, 0.25 V across it at ss cold
xsmalla out x sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.11 as=1.98 pd=6.74 ps=13.32 $ w/l 4 spreads the law over 0.24 V, 9 um2 for matching at 40% of full difference
xlargea0 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68 $ seven units against one
xlargea1 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargea2 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargea3 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargea4 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargea5 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargea6 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68

* pair b, small device on t
xtailb tailb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=7.92 as=7.92 pd=49.32 ps=49.32 $ as pair a
xcascb sourceb vbpc tailb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=3.12 as=3.12 pd=17.56 ps=17.56 $ as pair a
xsmallb out t sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.11 as=1.98 pd=6.74 ps=13.32 $ as pair a
xlargeb0 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68 $ as pair a
xlargeb1 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargeb2 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargeb3 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargeb4 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargeb5 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68
xlargeb6 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.98 as=1.23 pd=13.32 ps=7.68

.ends
