# A switch whose window no width meets: at 0.1 mA, 50 mV at ff and -40 C
# allows less width than 150 mV at ss and 125 C needs.
[[switch]]
name        = "switch_impossible"
type        = "p"
current_ma  = 0.1
drop_min_mv = 50
drop_max_mv = 150
l           = 0.4
