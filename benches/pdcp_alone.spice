* ----------------------------------------------------------------------
* pdcp_alone.spice    Bias and filter stand-ins for the drawn detector
* ----------------------------------------------------------------------
* The detector's own configuration judges the extracted detector alone,
* so the detector-pump bench's bias and filter are the behavioural blocks
* of spice/behav_blocks.spice under the cells' names. The transistor bias
* and filter are judged with the same bench in the loop's configuration.

.subckt bias vdd vss en ib_ring ib_pump ib_ota vmid vmid_en
xstand  vdd vss en ib_ring ib_pump ib_ota vmid vmid_en  bias_behav
.ends bias

.subckt filter vdd vss cp fd vctrl hold pre vmid
xstand  vdd vss cp fd vctrl hold pre vmid  filter_behav
.ends filter
