* Bench driver shared by the sqdemod decks (bench equipment, not part of the IP).
* bal1k: a balanced source around the common mode c: p = c + (a - c), n = c - (a - c),
* each line through 1 kOhm, as the specification's benches drive every input pin.
.subckt bal1k c a p n
ep sp 0 a 0 1
en sn c c a 1
rp sp p 1k
rn sn n 1k
.ends bal1k
