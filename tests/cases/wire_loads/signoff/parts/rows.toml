[[spec]]
name = "delay"
figure = "cell.delay_ps"
max = 60
unit = "ps"
about = "clock edge to a decision"

[[spec]]
name = "swing"
figure = "cell.swing_mv"
min = 100
unit = "mV"
about = "output swing"

[[spec]]
name = "slack"
figure = "cell.slack_ns"
min = 0
unit = "ns"
about = "setup slack after routing"

[[spec]]
name = "prbs_short"
figure = "lane_short.errors"
max = 0
unit = "bits"
about = "PRBS7 errors in short mode"
corners = ["tt"]
