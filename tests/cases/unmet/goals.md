# Goals of a test case (tests/unmet/unmet.test)

| id | figure | goal | unit | source |
|---|---|---|---|---|
| delay-err-* | a model error | \|x\| <= 10 | % | case |
| area | an area | <= 200 | um^2 | case |
| speed | a speed | >= 5 | GHz | case |
