nfet_01v8_lvt and pfet_01v8_lvt pairs over the kit's mismatch, 30 pairs a size
* Each half is a diode at the current ic, so a pair's offset is the difference of its two gate voltages.
* The seed is an option of the deck, because the kit draws its mismatch while the netlist is read.
.option seed = 130

vdd vdd 0 1.8

* pairs
.subckt n_small a b
ia 0 a {ic}
ib 0 b {ic}
xa a a 0 0 sky130_fd_pr__nfet_01v8_lvt w = {n_small_w * n_small_fingers} l = {n_small_l} nf = {n_small_fingers}
xb b b 0 0 sky130_fd_pr__nfet_01v8_lvt w = {n_small_w * n_small_fingers} l = {n_small_l} nf = {n_small_fingers}
.ends

.subckt n_large a b
ia 0 a {ic}
ib 0 b {ic}
xa a a 0 0 sky130_fd_pr__nfet_01v8_lvt w = {n_large_w * n_large_fingers} l = {n_large_l} nf = {n_large_fingers}
xb b b 0 0 sky130_fd_pr__nfet_01v8_lvt w = {n_large_w * n_large_fingers} l = {n_large_l} nf = {n_large_fingers}
.ends

.subckt p_small vdd a b
ia a 0 {ic}
ib b 0 {ic}
xa a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w = {p_small_w * p_small_fingers} l = {p_small_l} nf = {p_small_fingers}
xb b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w = {p_small_w * p_small_fingers} l = {p_small_l} nf = {p_small_fingers}
.ends

* thirty pairs of each size
xns0 ns0a ns0b n_small
xns1 ns1a ns1b n_small
xns2 ns2a ns2b n_small
xns3 ns3a ns3b n_small
xns4 ns4a ns4b n_small
xns5 ns5a ns5b n_small
xns6 ns6a ns6b n_small
xns7 ns7a ns7b n_small
xns8 ns8a ns8b n_small
xns9 ns9a ns9b n_small
xns10 ns10a ns10b n_small
xns11 ns11a ns11b n_small
xns12 ns12a ns12b n_small
xns13 ns13a ns13b n_small
xns14 ns14a ns14b n_small
xns15 ns15a ns15b n_small
xns16 ns16a ns16b n_small
xns17 ns17a ns17b n_small
xns18 ns18a ns18b n_small
xns19 ns19a ns19b n_small
xns20 ns20a ns20b n_small
xns21 ns21a ns21b n_small
xns22 ns22a ns22b n_small
xns23 ns23a ns23b n_small
xns24 ns24a ns24b n_small
xns25 ns25a ns25b n_small
xns26 ns26a ns26b n_small
xns27 ns27a ns27b n_small
xns28 ns28a ns28b n_small
xns29 ns29a ns29b n_small

xnl0 nl0a nl0b n_large
xnl1 nl1a nl1b n_large
xnl2 nl2a nl2b n_large
xnl3 nl3a nl3b n_large
xnl4 nl4a nl4b n_large
xnl5 nl5a nl5b n_large
xnl6 nl6a nl6b n_large
xnl7 nl7a nl7b n_large
xnl8 nl8a nl8b n_large
xnl9 nl9a nl9b n_large
xnl10 nl10a nl10b n_large
xnl11 nl11a nl11b n_large
xnl12 nl12a nl12b n_large
xnl13 nl13a nl13b n_large
xnl14 nl14a nl14b n_large
xnl15 nl15a nl15b n_large
xnl16 nl16a nl16b n_large
xnl17 nl17a nl17b n_large
xnl18 nl18a nl18b n_large
xnl19 nl19a nl19b n_large
xnl20 nl20a nl20b n_large
xnl21 nl21a nl21b n_large
xnl22 nl22a nl22b n_large
xnl23 nl23a nl23b n_large
xnl24 nl24a nl24b n_large
xnl25 nl25a nl25b n_large
xnl26 nl26a nl26b n_large
xnl27 nl27a nl27b n_large
xnl28 nl28a nl28b n_large
xnl29 nl29a nl29b n_large

xps0 vdd ps0a ps0b p_small
xps1 vdd ps1a ps1b p_small
xps2 vdd ps2a ps2b p_small
xps3 vdd ps3a ps3b p_small
xps4 vdd ps4a ps4b p_small
xps5 vdd ps5a ps5b p_small
xps6 vdd ps6a ps6b p_small
xps7 vdd ps7a ps7b p_small
xps8 vdd ps8a ps8b p_small
xps9 vdd ps9a ps9b p_small
xps10 vdd ps10a ps10b p_small
xps11 vdd ps11a ps11b p_small
xps12 vdd ps12a ps12b p_small
xps13 vdd ps13a ps13b p_small
xps14 vdd ps14a ps14b p_small
xps15 vdd ps15a ps15b p_small
xps16 vdd ps16a ps16b p_small
xps17 vdd ps17a ps17b p_small
xps18 vdd ps18a ps18b p_small
xps19 vdd ps19a ps19b p_small
xps20 vdd ps20a ps20b p_small
xps21 vdd ps21a ps21b p_small
xps22 vdd ps22a ps22b p_small
xps23 vdd ps23a ps23b p_small
xps24 vdd ps24a ps24b p_small
xps25 vdd ps25a ps25b p_small
xps26 vdd ps26a ps26b p_small
xps27 vdd ps27a ps27b p_small
xps28 vdd ps28a ps28b p_small
xps29 vdd ps29a ps29b p_small

.control
op
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let offset = 1000 * (v(ns{$k}a) - v(ns{$k}b))
  echo "n_small_mv = $&offset"
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let offset = 1000 * (v(nl{$k}a) - v(nl{$k}b))
  echo "n_large_mv = $&offset"
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let offset = 1000 * (v(ps{$k}a) - v(ps{$k}b))
  echo "p_small_mv = $&offset"
end
.endc
.end
