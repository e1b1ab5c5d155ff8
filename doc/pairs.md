Made by `make pairs`. Each cell gives the counts of the pair and the second peak's
deviation from the isolated pulse's amplitude.

| Spacing (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 40 | 1, +31.2 % | 1, +53.3 % | 1, -12.5 % |
| 50 | 1, +1.8 % | 1, +34.9 % | 1, -29.4 % |
| 60 | 1, -18.6 % | 1, +15.0 % | 1, -43.6 % |
| 80 | 1, -72.4 % | 1, -24.5 % | 1, -101.1 % |
| 100 | 1, -106.5 % | 1, -77.7 % | 2, -3.8 % |
| 125 | 2, -10.5 % | 1, -55.5 % | 2, -0.0 % |
| 150 | 2, -2.8 % | 2, -24.4 % | 2, -4.3 % |
| 200 | 2, -0.8 % | 2, -4.0 % | 2, -1.9 % |
| 250 | 2, -0.5 % | 2, -0.3 % | 2, -1.6 % |
| shortest with both counted | 125 ns | 150 ns | 100 ns |
