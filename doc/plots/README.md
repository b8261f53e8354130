# Plots

flow_sequencer.png is generated, not drawn. flow/plot.py (`make flow-plot`)
renders it with KLayout from the flow's 6_final.gds of the flow bench run on
commit 3f29c53, showing the metals M1 to M7 of the routed sequencer.
