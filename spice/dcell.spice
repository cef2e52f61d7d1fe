.subckt dcell x t out vbp vbpc vdd vss

* pair a, small device on x
xtaila taila vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 uA, 144 um2 for a 0.7% current spread, w/l 4 kept for the headroom at ss cold
xcasca sourcea vbpc taila vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide and short, 0.25 V across it at ss cold
xsmalla out x sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ w/l 4 spreads the law over 0.24 V, 9 um2 for matching at 40% of full difference
xlargea0 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ seven units against one
xlargea1 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargea2 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargea3 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargea4 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargea5 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargea6 vss t sourcea sourcea sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pair b, small device on t
xtailb tailb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as pair a
xcascb sourceb vbpc tailb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as pair a
xsmallb out t sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as pair a
xlargeb0 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as pair a
xlargeb1 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargeb2 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargeb3 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargeb4 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargeb5 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlargeb6 vss x sourceb sourceb sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
