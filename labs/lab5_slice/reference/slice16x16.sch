v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=A3}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=AB0}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=AB1}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=AB2}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=AB3}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=SEL0}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=SEL1}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=SEL2}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=SEL3}
C {devices/ipin.sym} -600 -160 0 0 {name=p13 lab=SELB0}
C {devices/ipin.sym} -600 -140 0 0 {name=p14 lab=SELB1}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=SELB2}
C {devices/ipin.sym} -600 -100 0 0 {name=p16 lab=SELB3}
C {devices/ipin.sym} -600 -80 0 0 {name=p17 lab=D0}
C {devices/ipin.sym} -600 -60 0 0 {name=p18 lab=D1}
C {devices/ipin.sym} -600 -40 0 0 {name=p19 lab=D2}
C {devices/ipin.sym} -600 -20 0 0 {name=p20 lab=D3}
C {devices/ipin.sym} -600 0 0 0 {name=p21 lab=WE}
C {devices/ipin.sym} -600 20 0 0 {name=p22 lab=PCHB}
C {devices/ipin.sym} -600 40 0 0 {name=p23 lab=SLEEP}
C {devices/opin.sym} -600 60 0 0 {name=p24 lab=SN0}
C {devices/opin.sym} -600 80 0 0 {name=p25 lab=SN1}
C {devices/opin.sym} -600 100 0 0 {name=p26 lab=SN2}
C {devices/opin.sym} -600 120 0 0 {name=p27 lab=SN3}
C {devices/opin.sym} -600 140 0 0 {name=p28 lab=SNB0}
C {devices/opin.sym} -600 160 0 0 {name=p29 lab=SNB1}
C {devices/opin.sym} -600 180 0 0 {name=p30 lab=SNB2}
C {devices/opin.sym} -600 200 0 0 {name=p31 lab=SNB3}
C {devices/iopin.sym} -600 220 0 0 {name=p32 lab=VDD}
C {devices/iopin.sym} -600 240 0 0 {name=p33 lab=VSS}
T {MiCE lab 5 reference: 16x16 slice (course 6T bitcell), labs 1-4 periphery, sleep header; everything but the header on VVDD} -600 -480 0 0 0.3 0.3 {}
C {sleep_header.sym} 0 -300 0 0 {name=xhdr}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l236 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l237 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 0 -340 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {decoder4to16.sym} 0 0 0 0 {name=xdec}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l239 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l240 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l241 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l242 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l243 sig_type=std_logic lab=AB0}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l244 sig_type=std_logic lab=AB1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l245 sig_type=std_logic lab=AB2}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l246 sig_type=std_logic lab=AB3}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l247 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l248 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 80 -110 0 0 {name=l249 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 80 -90 0 0 {name=l250 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 80 -70 0 0 {name=l251 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l252 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l253 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l254 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 80 10 0 0 {name=l255 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 80 30 0 0 {name=l256 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 80 50 0 0 {name=l257 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 80 70 0 0 {name=l258 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 80 90 0 0 {name=l259 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 80 110 0 0 {name=l260 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 80 130 0 0 {name=l261 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 80 150 0 0 {name=l262 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l263 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 0 190 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {colgroup4.sym} 400 0 0 0 {name=xg0}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l265 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l266 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l267 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l268 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l269 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l270 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l271 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l272 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l273 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l274 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l275 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l276 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l277 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 320 0 0 0 {name=l278 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 320 20 0 0 {name=l279 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 320 40 0 0 {name=l280 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 320 60 0 0 {name=l281 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 320 80 0 0 {name=l282 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 320 100 0 0 {name=l283 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 320 120 0 0 {name=l284 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 320 140 0 0 {name=l285 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 320 160 0 0 {name=l286 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 320 180 0 0 {name=l287 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 320 200 0 0 {name=l288 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 320 220 0 0 {name=l289 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 320 240 0 0 {name=l290 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 320 260 0 0 {name=l291 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l292 sig_type=std_logic lab=SN0}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l293 sig_type=std_logic lab=SNB0}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l294 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 400 300 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {colgroup4.sym} 700 0 0 0 {name=xg1}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l296 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l297 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l298 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l299 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l300 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l301 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l302 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l303 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l304 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l305 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l306 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l307 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l308 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 620 0 0 0 {name=l309 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 620 20 0 0 {name=l310 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 620 40 0 0 {name=l311 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 620 60 0 0 {name=l312 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 620 80 0 0 {name=l313 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 620 100 0 0 {name=l314 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 620 120 0 0 {name=l315 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 620 140 0 0 {name=l316 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 620 160 0 0 {name=l317 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 620 180 0 0 {name=l318 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 620 200 0 0 {name=l319 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 620 220 0 0 {name=l320 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 620 240 0 0 {name=l321 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 620 260 0 0 {name=l322 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l323 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l324 sig_type=std_logic lab=SNB1}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l325 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 700 300 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {colgroup4.sym} 1000 0 0 0 {name=xg2}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l327 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l328 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l329 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l330 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l331 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l332 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l333 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l334 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l335 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l336 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l337 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l338 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l339 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 920 0 0 0 {name=l340 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 920 20 0 0 {name=l341 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 920 40 0 0 {name=l342 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 920 60 0 0 {name=l343 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 920 80 0 0 {name=l344 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 920 100 0 0 {name=l345 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 920 120 0 0 {name=l346 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 920 140 0 0 {name=l347 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 920 160 0 0 {name=l348 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 920 180 0 0 {name=l349 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 920 200 0 0 {name=l350 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 920 220 0 0 {name=l351 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 920 240 0 0 {name=l352 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 920 260 0 0 {name=l353 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l354 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l355 sig_type=std_logic lab=SNB2}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l356 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {colgroup4.sym} 1300 0 0 0 {name=xg3}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l358 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l359 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l360 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l361 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l362 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l363 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l364 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l365 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l366 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l367 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l368 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l369 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l370 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l371 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l372 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l373 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l374 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l375 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l376 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l377 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l378 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l379 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l380 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l381 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l382 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l383 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l384 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 1380 -260 0 0 {name=l385 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l386 sig_type=std_logic lab=SNB3}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l387 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l388 sig_type=std_logic lab=VSS}
