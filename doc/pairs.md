Made by `make pairs`. Each cell gives the counts of the pair and the second peak's
deviation from the isolated pulse's amplitude.

| Spacing (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 40 | 1, +37.2 % | 1, +58.8 % | 1, -22.4 % |
| 50 | 1, -16.3 % | 1, +40.9 % | 1, -54.6 % |
| 60 | 1, -43.9 % | 1, -0.8 % | 1, -56.2 % |
| 80 | 1, -88.9 % | 1, -88.2 % | 1, -95.7 % |
| 100 | 1, -89.2 % | 1, -98.3 % | 2, -4.1 % |
| 125 | 2, -5.9 % | 2, -28.5 % | 2, -4.3 % |
| 150 | 2, -6.6 % | 2, -17.9 % | 2, -5.1 % |
| 200 | 2, -1.3 % | 2, -5.6 % | 2, -1.8 % |
| 250 | 2, -0.5 % | 2, -0.8 % | 2, -1.7 % |
| shortest with both counted | 125 ns | 125 ns | 100 ns |
