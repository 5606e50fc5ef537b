* loop with a known gain A = 100 / (1 + s / (2 pi 1.59 kHz)), loaded break
rin vfb_ea 0 20k
cin vfb_ea 0 10p
gforward 0 amp vfb_ea 0 1m
ramp amp 0 100k
camp amp 0 1n
ereturn back 0 amp 0 -1
rsource back vfb 10k
vinject vfb_ea vfb dc 0 ac 1
iinject 0 vfb_ea dc 0 ac 0
