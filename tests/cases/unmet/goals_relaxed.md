# The same goals, one relaxed (area 200 -> 250) and one dropped (speed)

| id | figure | goal | unit | source |
|---|---|---|---|---|
| delay-err-* | a model error | \|x\| <= 10 | % | case |
| area | an area | <= 250 | um^2 | case |
