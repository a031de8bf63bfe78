# The same goals, one tightened (area 200 -> 150)

| id | figure | goal | unit | source |
|---|---|---|---|---|
| delay-err-* | a model error | \|x\| <= 8 | % | case |
| area | an area | <= 150 | um^2 | case |
| speed | a speed | >= 6 | GHz | case |
