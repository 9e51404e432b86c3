[[spec]]
name = "broken"
max 3
