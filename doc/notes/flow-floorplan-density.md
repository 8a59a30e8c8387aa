# Flow floorplan density

The logic fills 3,760 um2 of cells. At 30% core utilization and a placement density of 0.6, detailed routing is clean after its fourth iteration and the whole flow takes 1.7 min on one core. A trial at 55% and 0.75 (a copy of the flow outside the repository) shrank the die from 19,811 um2 to 12,792 um2, but one routing violation stayed from the fourth to the nineteenth iteration, and the flow took 8.0 min. Slack and power moved by less than 1%. The flow keeps 30%, because the logic sits beside the analog blocks, where its area is not what sets the floorplan, and CI time is.
