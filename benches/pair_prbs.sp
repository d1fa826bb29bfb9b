Signalling pair with PRBS7 at 2 Gb/s
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/tx_driver.sp
.include ../spice/rx_tia_core.sp
.include ../spice/rx_tia.sp
.include ../spice/rx_ref.sp
.include ../spice/channel.sp
.param vdd=1.8
.param route_rscale=1 route_cscale=1
.temp 25

* SUPPLIES
* Each block under test has its own source, so its current can be read apart.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtia vtia 0 {vdd}
vref vref 0 {vdd}

* VICTIM DATA
* 256 zeros, an isolated one, 8 zeros, 256 ones, an isolated zero, 8 ones,
* then three periods of PRBS7. Sources are inverted for the kit inverter.
vsrc src 0 pwl(0n {vdd} 128n {vdd} 128.04n 0 128.5n 0 128.54n {vdd} 132.5n {vdd} 132.54n 0
+ 260.5n 0 260.54n {vdd} 261n {vdd} 261.04n 0 268.5n 0 268.54n {vdd} 271.5n {vdd} 271.54n 0
+ 272n 0 272.04n {vdd} 274.5n {vdd} 274.54n 0 275.5n 0 275.54n {vdd} 277.5n {vdd} 277.54n 0
+ 278n 0 278.04n {vdd} 278.5n {vdd} 278.54n 0 279n 0 279.04n {vdd} 280.5n {vdd} 280.54n 0
+ 282.5n 0 282.54n {vdd} 283.5n {vdd} 283.54n 0 284n 0 284.04n {vdd} 285.5n {vdd} 285.54n 0
+ 286n 0 286.04n {vdd} 286.5n {vdd} 286.54n 0 287.5n 0 287.54n {vdd} 288.5n {vdd} 288.54n 0
+ 290n 0 290.04n {vdd} 290.5n {vdd} 290.54n 0 291n 0 291.04n {vdd} 291.5n {vdd} 291.54n 0
+ 292n 0 292.04n {vdd} 293n {vdd} 293.04n 0 295.5n 0 295.54n {vdd} 296n {vdd} 296.04n 0
+ 296.5n 0 296.54n {vdd} 298.5n {vdd} 298.54n 0 300n 0 300.04n {vdd} 301.5n {vdd} 301.54n 0
+ 302n 0 302.04n {vdd} 303n {vdd} 303.04n 0 303.5n 0 303.54n {vdd} 304.5n {vdd} 304.54n 0
+ 305.5n 0 305.54n {vdd} 306n {vdd} 306.04n 0 307n 0 307.04n {vdd} 307.5n {vdd} 307.54n 0
+ 308n 0 308.04n {vdd} 308.5n {vdd} 308.54n 0 309.5n 0 309.54n {vdd} 310n {vdd} 310.04n 0
+ 312n 0 312.04n {vdd} 312.5n {vdd} 312.54n 0 313.5n 0 313.54n {vdd} 315n {vdd} 315.04n 0
+ 316n 0 316.04n {vdd} 316.5n {vdd} 316.54n 0 317n 0 317.04n {vdd} 318n {vdd} 318.04n 0
+ 318.5n 0 318.54n {vdd} 319n {vdd} 319.04n 0 320.5n 0 320.54n {vdd} 321n {vdd} 321.04n 0
+ 322.5n 0 322.54n {vdd} 323.5n {vdd} 323.54n 0 324.5n 0 324.54n {vdd} 325.5n {vdd} 325.54n 0
+ 326n 0 326.04n {vdd} 326.5n {vdd} 326.54n 0 327n 0 327.04n {vdd} 327.5n {vdd} 327.54n 0
+ 328n 0 328.04n {vdd} 328.5n {vdd} 328.54n 0 332n 0 332.04n {vdd} 335n {vdd} 335.04n 0
+ 335.5n 0 335.54n {vdd} 338n {vdd} 338.04n 0 339n 0 339.04n {vdd} 341n {vdd} 341.04n 0
+ 341.5n 0 341.54n {vdd} 342n {vdd} 342.04n 0 342.5n 0 342.54n {vdd} 344n {vdd} 344.04n 0
+ 346n 0 346.04n {vdd} 347n {vdd} 347.04n 0 347.5n 0 347.54n {vdd} 349n {vdd} 349.04n 0
+ 349.5n 0 349.54n {vdd} 350n {vdd} 350.04n 0 351n 0 351.04n {vdd} 352n {vdd} 352.04n 0
+ 353.5n 0 353.54n {vdd} 354n {vdd} 354.04n 0 354.5n 0 354.54n {vdd} 355n {vdd} 355.04n 0
+ 355.5n 0 355.54n {vdd} 356.5n {vdd} 356.54n 0 359n 0 359.04n {vdd} 359.5n {vdd} 359.54n 0
+ 360n 0 360.04n {vdd} 362n {vdd} 362.04n 0 363.5n 0 363.54n {vdd} 365n {vdd} 365.04n 0
+ 365.5n 0 365.54n {vdd} 366.5n {vdd} 366.54n 0 367n 0 367.04n {vdd} 368n {vdd} 368.04n 0
+ 369n 0 369.04n {vdd} 369.5n {vdd} 369.54n 0 370.5n 0 370.54n {vdd} 371n {vdd} 371.04n 0
+ 371.5n 0 371.54n {vdd} 372n {vdd} 372.04n 0 373n 0 373.04n {vdd} 373.5n {vdd} 373.54n 0
+ 375.5n 0 375.54n {vdd} 376n {vdd} 376.04n 0 377n 0 377.04n {vdd} 378.5n {vdd} 378.54n 0
+ 379.5n 0 379.54n {vdd} 380n {vdd} 380.04n 0 380.5n 0 380.54n {vdd} 381.5n {vdd} 381.54n 0
+ 382n 0 382.04n {vdd} 382.5n {vdd} 382.54n 0 384n 0 384.04n {vdd} 384.5n {vdd} 384.54n 0
+ 386n 0 386.04n {vdd} 387n {vdd} 387.04n 0 388n 0 388.04n {vdd} 389n {vdd} 389.04n 0 389.5n 0
+ 389.54n {vdd} 390n {vdd} 390.04n 0 390.5n 0 390.54n {vdd} 391n {vdd} 391.04n 0 391.5n 0
+ 391.54n {vdd} 392n {vdd} 392.04n 0 395.5n 0 395.54n {vdd} 398.5n {vdd} 398.54n 0 399n 0
+ 399.04n {vdd} 401.5n {vdd} 401.54n 0 402.5n 0 402.54n {vdd} 404.5n {vdd} 404.54n 0 405n 0
+ 405.04n {vdd} 405.5n {vdd} 405.54n 0 406n 0 406.04n {vdd} 407.5n {vdd} 407.54n 0 409.5n 0
+ 409.54n {vdd} 410.5n {vdd} 410.54n 0 411n 0 411.04n {vdd} 412.5n {vdd} 412.54n 0 413n 0
+ 413.04n {vdd} 413.5n {vdd} 413.54n 0 414.5n 0 414.54n {vdd} 415.5n {vdd} 415.54n 0 417n 0
+ 417.04n {vdd} 417.5n {vdd} 417.54n 0 418n 0 418.04n {vdd} 418.5n {vdd} 418.54n 0 419n 0
+ 419.04n {vdd} 420n {vdd} 420.04n 0 422.5n 0 422.54n {vdd} 423n {vdd} 423.04n 0 423.5n 0
+ 423.54n {vdd} 425.5n {vdd} 425.54n 0 427n 0 427.04n {vdd} 428.5n {vdd} 428.54n 0 429n 0
+ 429.04n {vdd} 430n {vdd} 430.04n 0 430.5n 0 430.54n {vdd} 431.5n {vdd} 431.54n 0 432.5n 0
+ 432.54n {vdd} 433n {vdd} 433.04n 0 434n 0 434.04n {vdd} 434.5n {vdd} 434.54n 0 435n 0
+ 435.04n {vdd} 435.5n {vdd} 435.54n 0 436.5n 0 436.54n {vdd} 437n {vdd} 437.04n 0 439n 0
+ 439.04n {vdd} 439.5n {vdd} 439.54n 0 440.5n 0 440.54n {vdd} 442n {vdd} 442.04n 0 443n 0
+ 443.04n {vdd} 443.5n {vdd} 443.54n 0 444n 0 444.04n {vdd} 445n {vdd} 445.04n 0 445.5n 0
+ 445.54n {vdd} 446n {vdd} 446.04n 0 447.5n 0 447.54n {vdd} 448n {vdd} 448.04n 0 449.5n 0
+ 449.54n {vdd} 450.5n {vdd} 450.54n 0 451.5n 0 451.54n {vdd} 452.5n {vdd} 452.54n 0 453n 0
+ 453.04n {vdd} 453.5n {vdd} 453.54n 0 454n 0 454.04n {vdd} 454.5n {vdd} 454.54n 0 455n 0
+ 455.04n {vdd})
rsrc src srcin 150
xinv srcin 0 0 vdd vdd din sky130_fd_sc_hd__inv_2

* LINK
xdrv din vdd padtx vdrv 0 tx_driver
xtiapark padtx outpark 0 vdd 0 rx_tia
xch padtx padrx ntx1 nrx1 ntx2 nrx2 channel rscale={route_rscale} cscale={route_cscale}
xdrvpark 0 0 padrx vdd 0 tx_driver
xtia padrx out vdd vtia 0 rx_tia
xref ref vdd vref 0 rx_ref
* two sense amplifier inputs on each
cout out 0 140f
cref ref 0 140f

* NEIGHBOURS
* Each runs its own PRBS7 phase through its own driver into its own TIA.
vn1 n1src 0 pwl(0n {vdd} 0.5n {vdd} 0.54n 0 2n 0 2.04n {vdd} 2.5n {vdd} 2.54n 0 3n 0
+ 3.04n {vdd} 3.5n {vdd} 3.54n 0 4n 0 4.04n {vdd} 5n {vdd} 5.04n 0 7.5n 0 7.54n {vdd} 8n {vdd}
+ 8.04n 0 8.5n 0 8.54n {vdd} 10.5n {vdd} 10.54n 0 12n 0 12.04n {vdd} 13.5n {vdd} 13.54n 0 14n 0
+ 14.04n {vdd} 15n {vdd} 15.04n 0 15.5n 0 15.54n {vdd} 16.5n {vdd} 16.54n 0 17.5n 0
+ 17.54n {vdd} 18n {vdd} 18.04n 0 19n 0 19.04n {vdd} 19.5n {vdd} 19.54n 0 20n 0 20.04n {vdd}
+ 20.5n {vdd} 20.54n 0 21.5n 0 21.54n {vdd} 22n {vdd} 22.04n 0 24n 0 24.04n {vdd} 24.5n {vdd}
+ 24.54n 0 25.5n 0 25.54n {vdd} 27n {vdd} 27.04n 0 28n 0 28.04n {vdd} 28.5n {vdd} 28.54n 0
+ 29n 0 29.04n {vdd} 30n {vdd} 30.04n 0 30.5n 0 30.54n {vdd} 31n {vdd} 31.04n 0 32.5n 0
+ 32.54n {vdd} 33n {vdd} 33.04n 0 34.5n 0 34.54n {vdd} 35.5n {vdd} 35.54n 0 36.5n 0
+ 36.54n {vdd} 37.5n {vdd} 37.54n 0 38n 0 38.04n {vdd} 38.5n {vdd} 38.54n 0 39n 0 39.04n {vdd}
+ 39.5n {vdd} 39.54n 0 40n 0 40.04n {vdd} 40.5n {vdd} 40.54n 0 44n 0 44.04n {vdd} 47n {vdd}
+ 47.04n 0 47.5n 0 47.54n {vdd} 50n {vdd} 50.04n 0 51n 0 51.04n {vdd} 53n {vdd} 53.04n 0
+ 53.5n 0 53.54n {vdd} 54n {vdd} 54.04n 0 54.5n 0 54.54n {vdd} 56n {vdd} 56.04n 0 58n 0
+ 58.04n {vdd} 59n {vdd} 59.04n 0 59.5n 0 59.54n {vdd} 61n {vdd} 61.04n 0 61.5n 0 61.54n {vdd}
+ 62n {vdd} 62.04n 0 63n 0 63.04n {vdd} 64n {vdd} 64.04n 0 65.5n 0 65.54n {vdd} 66n {vdd}
+ 66.04n 0 66.5n 0 66.54n {vdd} 67n {vdd} 67.04n 0 67.5n 0 67.54n {vdd} 68.5n {vdd} 68.54n 0
+ 71n 0 71.04n {vdd} 71.5n {vdd} 71.54n 0 72n 0 72.04n {vdd} 74n {vdd} 74.04n 0 75.5n 0
+ 75.54n {vdd} 77n {vdd} 77.04n 0 77.5n 0 77.54n {vdd} 78.5n {vdd} 78.54n 0 79n 0 79.04n {vdd}
+ 80n {vdd} 80.04n 0 81n 0 81.04n {vdd} 81.5n {vdd} 81.54n 0 82.5n 0 82.54n {vdd} 83n {vdd}
+ 83.04n 0 83.5n 0 83.54n {vdd} 84n {vdd} 84.04n 0 85n 0 85.04n {vdd} 85.5n {vdd} 85.54n 0
+ 87.5n 0 87.54n {vdd} 88n {vdd} 88.04n 0 89n 0 89.04n {vdd} 90.5n {vdd} 90.54n 0 91.5n 0
+ 91.54n {vdd} 92n {vdd} 92.04n 0 92.5n 0 92.54n {vdd} 93.5n {vdd} 93.54n 0 94n 0 94.04n {vdd}
+ 94.5n {vdd} 94.54n 0 96n 0 96.04n {vdd} 96.5n {vdd} 96.54n 0 98n 0 98.04n {vdd} 99n {vdd}
+ 99.04n 0 100n 0 100.04n {vdd} 101n {vdd} 101.04n 0 101.5n 0 101.54n {vdd} 102n {vdd}
+ 102.04n 0 102.5n 0 102.54n {vdd} 103n {vdd} 103.04n 0 103.5n 0 103.54n {vdd} 104n {vdd}
+ 104.04n 0 107.5n 0 107.54n {vdd} 110.5n {vdd} 110.54n 0 111n 0 111.04n {vdd} 113.5n {vdd}
+ 113.54n 0 114.5n 0 114.54n {vdd} 116.5n {vdd} 116.54n 0 117n 0 117.04n {vdd} 117.5n {vdd}
+ 117.54n 0 118n 0 118.04n {vdd} 119.5n {vdd} 119.54n 0 121.5n 0 121.54n {vdd} 122.5n {vdd}
+ 122.54n 0 123n 0 123.04n {vdd} 124.5n {vdd} 124.54n 0 125n 0 125.04n {vdd} 125.5n {vdd}
+ 125.54n 0 126.5n 0 126.54n {vdd} 127.5n {vdd} 127.54n 0 129n 0 129.04n {vdd} 129.5n {vdd}
+ 129.54n 0 130n 0 130.04n {vdd} 130.5n {vdd} 130.54n 0 131n 0 131.04n {vdd} 132n {vdd}
+ 132.04n 0 134.5n 0 134.54n {vdd} 135n {vdd} 135.04n 0 135.5n 0 135.54n {vdd} 137.5n {vdd}
+ 137.54n 0 139n 0 139.04n {vdd} 140.5n {vdd} 140.54n 0 141n 0 141.04n {vdd} 142n {vdd}
+ 142.04n 0 142.5n 0 142.54n {vdd} 143.5n {vdd} 143.54n 0 144.5n 0 144.54n {vdd} 145n {vdd}
+ 145.04n 0 146n 0 146.04n {vdd} 146.5n {vdd} 146.54n 0 147n 0 147.04n {vdd} 147.5n {vdd}
+ 147.54n 0 148.5n 0 148.54n {vdd} 149n {vdd} 149.04n 0 151n 0 151.04n {vdd} 151.5n {vdd}
+ 151.54n 0 152.5n 0 152.54n {vdd} 154n {vdd} 154.04n 0 155n 0 155.04n {vdd} 155.5n {vdd}
+ 155.54n 0 156n 0 156.04n {vdd} 157n {vdd} 157.04n 0 157.5n 0 157.54n {vdd} 158n {vdd}
+ 158.04n 0 159.5n 0 159.54n {vdd} 160n {vdd} 160.04n 0 161.5n 0 161.54n {vdd} 162.5n {vdd}
+ 162.54n 0 163.5n 0 163.54n {vdd} 164.5n {vdd} 164.54n 0 165n 0 165.04n {vdd} 165.5n {vdd}
+ 165.54n 0 166n 0 166.04n {vdd} 166.5n {vdd} 166.54n 0 167n 0 167.04n {vdd} 167.5n {vdd}
+ 167.54n 0 171n 0 171.04n {vdd} 174n {vdd} 174.04n 0 174.5n 0 174.54n {vdd} 177n {vdd}
+ 177.04n 0 178n 0 178.04n {vdd} 180n {vdd} 180.04n 0 180.5n 0 180.54n {vdd} 181n {vdd}
+ 181.04n 0 181.5n 0 181.54n {vdd} 183n {vdd} 183.04n 0 185n 0 185.04n {vdd} 186n {vdd}
+ 186.04n 0 186.5n 0 186.54n {vdd} 188n {vdd} 188.04n 0 188.5n 0 188.54n {vdd} 189n {vdd}
+ 189.04n 0 190n 0 190.04n {vdd} 191n {vdd} 191.04n 0 192.5n 0 192.54n {vdd} 193n {vdd}
+ 193.04n 0 193.5n 0 193.54n {vdd} 194n {vdd} 194.04n 0 194.5n 0 194.54n {vdd} 195.5n {vdd}
+ 195.54n 0 198n 0 198.04n {vdd} 198.5n {vdd} 198.54n 0 199n 0 199.04n {vdd} 201n {vdd}
+ 201.04n 0 202.5n 0 202.54n {vdd} 204n {vdd} 204.04n 0 204.5n 0 204.54n {vdd} 205.5n {vdd}
+ 205.54n 0 206n 0 206.04n {vdd} 207n {vdd} 207.04n 0 208n 0 208.04n {vdd} 208.5n {vdd}
+ 208.54n 0 209.5n 0 209.54n {vdd} 210n {vdd} 210.04n 0 210.5n 0 210.54n {vdd} 211n {vdd}
+ 211.04n 0 212n 0 212.04n {vdd} 212.5n {vdd} 212.54n 0 214.5n 0 214.54n {vdd} 215n {vdd}
+ 215.04n 0 216n 0 216.04n {vdd} 217.5n {vdd} 217.54n 0 218.5n 0 218.54n {vdd} 219n {vdd}
+ 219.04n 0 219.5n 0 219.54n {vdd} 220.5n {vdd} 220.54n 0 221n 0 221.04n {vdd} 221.5n {vdd}
+ 221.54n 0 223n 0 223.04n {vdd} 223.5n {vdd} 223.54n 0 225n 0 225.04n {vdd} 226n {vdd}
+ 226.04n 0 227n 0 227.04n {vdd} 228n {vdd} 228.04n 0 228.5n 0 228.54n {vdd} 229n {vdd}
+ 229.04n 0 229.5n 0 229.54n {vdd} 230n {vdd} 230.04n 0 230.5n 0 230.54n {vdd} 231n {vdd}
+ 231.04n 0 234.5n 0 234.54n {vdd} 237.5n {vdd} 237.54n 0 238n 0 238.04n {vdd} 240.5n {vdd}
+ 240.54n 0 241.5n 0 241.54n {vdd} 243.5n {vdd} 243.54n 0 244n 0 244.04n {vdd} 244.5n {vdd}
+ 244.54n 0 245n 0 245.04n {vdd} 246.5n {vdd} 246.54n 0 248.5n 0 248.54n {vdd} 249.5n {vdd}
+ 249.54n 0 250n 0 250.04n {vdd} 251.5n {vdd} 251.54n 0 252n 0 252.04n {vdd} 252.5n {vdd}
+ 252.54n 0 253.5n 0 253.54n {vdd} 254.5n {vdd} 254.54n 0 256n 0 256.04n {vdd} 256.5n {vdd}
+ 256.54n 0 257n 0 257.04n {vdd} 257.5n {vdd} 257.54n 0 258n 0 258.04n {vdd} 259n {vdd}
+ 259.04n 0 261.5n 0 261.54n {vdd} 262n {vdd} 262.04n 0 262.5n 0 262.54n {vdd} 264.5n {vdd}
+ 264.54n 0 266n 0 266.04n {vdd} 267.5n {vdd} 267.54n 0 268n 0 268.04n {vdd} 269n {vdd}
+ 269.04n 0 269.5n 0 269.54n {vdd} 270.5n {vdd} 270.54n 0 271.5n 0 271.54n {vdd} 272n {vdd}
+ 272.04n 0 273n 0 273.04n {vdd} 273.5n {vdd} 273.54n 0 274n 0 274.04n {vdd} 274.5n {vdd}
+ 274.54n 0 275.5n 0 275.54n {vdd} 276n {vdd} 276.04n 0 278n 0 278.04n {vdd} 278.5n {vdd}
+ 278.54n 0 279.5n 0 279.54n {vdd} 281n {vdd} 281.04n 0 282n 0 282.04n {vdd} 282.5n {vdd}
+ 282.54n 0 283n 0 283.04n {vdd} 284n {vdd} 284.04n 0 284.5n 0 284.54n {vdd} 285n {vdd}
+ 285.04n 0 286.5n 0 286.54n {vdd} 287n {vdd} 287.04n 0 288.5n 0 288.54n {vdd} 289.5n {vdd}
+ 289.54n 0 290.5n 0 290.54n {vdd} 291.5n {vdd} 291.54n 0 292n 0 292.04n {vdd} 292.5n {vdd}
+ 292.54n 0 293n 0 293.04n {vdd} 293.5n {vdd} 293.54n 0 294n 0 294.04n {vdd} 294.5n {vdd}
+ 294.54n 0 298n 0 298.04n {vdd} 301n {vdd} 301.04n 0 301.5n 0 301.54n {vdd} 304n {vdd}
+ 304.04n 0 305n 0 305.04n {vdd} 307n {vdd} 307.04n 0 307.5n 0 307.54n {vdd} 308n {vdd}
+ 308.04n 0 308.5n 0 308.54n {vdd} 310n {vdd} 310.04n 0 312n 0 312.04n {vdd} 313n {vdd}
+ 313.04n 0 313.5n 0 313.54n {vdd} 315n {vdd} 315.04n 0 315.5n 0 315.54n {vdd} 316n {vdd}
+ 316.04n 0 317n 0 317.04n {vdd} 318n {vdd} 318.04n 0 319.5n 0 319.54n {vdd} 320n {vdd}
+ 320.04n 0 320.5n 0 320.54n {vdd} 321n {vdd} 321.04n 0 321.5n 0 321.54n {vdd} 322.5n {vdd}
+ 322.54n 0 325n 0 325.04n {vdd} 325.5n {vdd} 325.54n 0 326n 0 326.04n {vdd} 328n {vdd}
+ 328.04n 0 329.5n 0 329.54n {vdd} 331n {vdd} 331.04n 0 331.5n 0 331.54n {vdd} 332.5n {vdd}
+ 332.54n 0 333n 0 333.04n {vdd} 334n {vdd} 334.04n 0 335n 0 335.04n {vdd} 335.5n {vdd}
+ 335.54n 0 336.5n 0 336.54n {vdd} 337n {vdd} 337.04n 0 337.5n 0 337.54n {vdd} 338n {vdd}
+ 338.04n 0 339n 0 339.04n {vdd} 339.5n {vdd} 339.54n 0 341.5n 0 341.54n {vdd} 342n {vdd}
+ 342.04n 0 343n 0 343.04n {vdd} 344.5n {vdd} 344.54n 0 345.5n 0 345.54n {vdd} 346n {vdd}
+ 346.04n 0 346.5n 0 346.54n {vdd} 347.5n {vdd} 347.54n 0 348n 0 348.04n {vdd} 348.5n {vdd}
+ 348.54n 0 350n 0 350.04n {vdd} 350.5n {vdd} 350.54n 0 352n 0 352.04n {vdd} 353n {vdd}
+ 353.04n 0 354n 0 354.04n {vdd} 355n {vdd} 355.04n 0 355.5n 0 355.54n {vdd} 356n {vdd}
+ 356.04n 0 356.5n 0 356.54n {vdd} 357n {vdd} 357.04n 0 357.5n 0 357.54n {vdd} 358n {vdd}
+ 358.04n 0 361.5n 0 361.54n {vdd} 364.5n {vdd} 364.54n 0 365n 0 365.04n {vdd} 367.5n {vdd}
+ 367.54n 0 368.5n 0 368.54n {vdd} 370.5n {vdd} 370.54n 0 371n 0 371.04n {vdd} 371.5n {vdd}
+ 371.54n 0 372n 0 372.04n {vdd} 373.5n {vdd} 373.54n 0 375.5n 0 375.54n {vdd} 376.5n {vdd}
+ 376.54n 0 377n 0 377.04n {vdd} 378.5n {vdd} 378.54n 0 379n 0 379.04n {vdd} 379.5n {vdd}
+ 379.54n 0 380.5n 0 380.54n {vdd} 381.5n {vdd} 381.54n 0 383n 0 383.04n {vdd} 383.5n {vdd}
+ 383.54n 0 384n 0 384.04n {vdd} 384.5n {vdd} 384.54n 0 385n 0 385.04n {vdd} 386n {vdd}
+ 386.04n 0 388.5n 0 388.54n {vdd} 389n {vdd} 389.04n 0 389.5n 0 389.54n {vdd} 391.5n {vdd}
+ 391.54n 0 393n 0 393.04n {vdd} 394.5n {vdd} 394.54n 0 395n 0 395.04n {vdd} 396n {vdd}
+ 396.04n 0 396.5n 0 396.54n {vdd} 397.5n {vdd} 397.54n 0 398.5n 0 398.54n {vdd} 399n {vdd}
+ 399.04n 0 400n 0 400.04n {vdd} 400.5n {vdd} 400.54n 0 401n 0 401.04n {vdd} 401.5n {vdd}
+ 401.54n 0 402.5n 0 402.54n {vdd} 403n {vdd} 403.04n 0 405n 0 405.04n {vdd} 405.5n {vdd}
+ 405.54n 0 406.5n 0 406.54n {vdd} 408n {vdd} 408.04n 0 409n 0 409.04n {vdd} 409.5n {vdd}
+ 409.54n 0 410n 0 410.04n {vdd} 411n {vdd} 411.04n 0 411.5n 0 411.54n {vdd} 412n {vdd}
+ 412.04n 0 413.5n 0 413.54n {vdd} 414n {vdd} 414.04n 0 415.5n 0 415.54n {vdd} 416.5n {vdd}
+ 416.54n 0 417.5n 0 417.54n {vdd} 418.5n {vdd} 418.54n 0 419n 0 419.04n {vdd} 419.5n {vdd}
+ 419.54n 0 420n 0 420.04n {vdd} 420.5n {vdd} 420.54n 0 421n 0 421.04n {vdd} 421.5n {vdd}
+ 421.54n 0 425n 0 425.04n {vdd} 428n {vdd} 428.04n 0 428.5n 0 428.54n {vdd} 431n {vdd}
+ 431.04n 0 432n 0 432.04n {vdd} 434n {vdd} 434.04n 0 434.5n 0 434.54n {vdd} 435n {vdd}
+ 435.04n 0 435.5n 0 435.54n {vdd} 437n {vdd} 437.04n 0 439n 0 439.04n {vdd} 440n {vdd}
+ 440.04n 0 440.5n 0 440.54n {vdd} 442n {vdd} 442.04n 0 442.5n 0 442.54n {vdd} 443n {vdd}
+ 443.04n 0 444n 0 444.04n {vdd} 445n {vdd} 445.04n 0 446.5n 0 446.54n {vdd} 447n {vdd}
+ 447.04n 0 447.5n 0 447.54n {vdd} 448n {vdd} 448.04n 0 448.5n 0 448.54n {vdd} 449.5n {vdd}
+ 449.54n 0 452n 0 452.04n {vdd} 452.5n {vdd} 452.54n 0 453n 0 453.04n {vdd} 455n {vdd}
+ 455.04n 0)
rn1 n1src n1in 150
xn1inv n1in 0 0 vdd vdd n1d sky130_fd_sc_hd__inv_2
xn1drv n1d vdd ntx1 vdd 0 tx_driver
xn1tia nrx1 n1out vdd vdd 0 rx_tia
cn1 n1out 0 140f
vn2 n2src 0 pwl(0n 0 0.5n 0 0.54n {vdd} 1n {vdd} 1.04n 0 1.5n 0 1.54n {vdd} 2n {vdd} 2.04n 0
+ 2.5n 0 2.54n {vdd} 3n {vdd} 3.04n 0 6.5n 0 6.54n {vdd} 9.5n {vdd} 9.54n 0 10n 0 10.04n {vdd}
+ 12.5n {vdd} 12.54n 0 13.5n 0 13.54n {vdd} 15.5n {vdd} 15.54n 0 16n 0 16.04n {vdd} 16.5n {vdd}
+ 16.54n 0 17n 0 17.04n {vdd} 18.5n {vdd} 18.54n 0 20.5n 0 20.54n {vdd} 21.5n {vdd} 21.54n 0
+ 22n 0 22.04n {vdd} 23.5n {vdd} 23.54n 0 24n 0 24.04n {vdd} 24.5n {vdd} 24.54n 0 25.5n 0
+ 25.54n {vdd} 26.5n {vdd} 26.54n 0 28n 0 28.04n {vdd} 28.5n {vdd} 28.54n 0 29n 0 29.04n {vdd}
+ 29.5n {vdd} 29.54n 0 30n 0 30.04n {vdd} 31n {vdd} 31.04n 0 33.5n 0 33.54n {vdd} 34n {vdd}
+ 34.04n 0 34.5n 0 34.54n {vdd} 36.5n {vdd} 36.54n 0 38n 0 38.04n {vdd} 39.5n {vdd} 39.54n 0
+ 40n 0 40.04n {vdd} 41n {vdd} 41.04n 0 41.5n 0 41.54n {vdd} 42.5n {vdd} 42.54n 0 43.5n 0
+ 43.54n {vdd} 44n {vdd} 44.04n 0 45n 0 45.04n {vdd} 45.5n {vdd} 45.54n 0 46n 0 46.04n {vdd}
+ 46.5n {vdd} 46.54n 0 47.5n 0 47.54n {vdd} 48n {vdd} 48.04n 0 50n 0 50.04n {vdd} 50.5n {vdd}
+ 50.54n 0 51.5n 0 51.54n {vdd} 53n {vdd} 53.04n 0 54n 0 54.04n {vdd} 54.5n {vdd} 54.54n 0
+ 55n 0 55.04n {vdd} 56n {vdd} 56.04n 0 56.5n 0 56.54n {vdd} 57n {vdd} 57.04n 0 58.5n 0
+ 58.54n {vdd} 59n {vdd} 59.04n 0 60.5n 0 60.54n {vdd} 61.5n {vdd} 61.54n 0 62.5n 0
+ 62.54n {vdd} 63.5n {vdd} 63.54n 0 64n 0 64.04n {vdd} 64.5n {vdd} 64.54n 0 65n 0 65.04n {vdd}
+ 65.5n {vdd} 65.54n 0 66n 0 66.04n {vdd} 66.5n {vdd} 66.54n 0 70n 0 70.04n {vdd} 73n {vdd}
+ 73.04n 0 73.5n 0 73.54n {vdd} 76n {vdd} 76.04n 0 77n 0 77.04n {vdd} 79n {vdd} 79.04n 0
+ 79.5n 0 79.54n {vdd} 80n {vdd} 80.04n 0 80.5n 0 80.54n {vdd} 82n {vdd} 82.04n 0 84n 0
+ 84.04n {vdd} 85n {vdd} 85.04n 0 85.5n 0 85.54n {vdd} 87n {vdd} 87.04n 0 87.5n 0 87.54n {vdd}
+ 88n {vdd} 88.04n 0 89n 0 89.04n {vdd} 90n {vdd} 90.04n 0 91.5n 0 91.54n {vdd} 92n {vdd}
+ 92.04n 0 92.5n 0 92.54n {vdd} 93n {vdd} 93.04n 0 93.5n 0 93.54n {vdd} 94.5n {vdd} 94.54n 0
+ 97n 0 97.04n {vdd} 97.5n {vdd} 97.54n 0 98n 0 98.04n {vdd} 100n {vdd} 100.04n 0 101.5n 0
+ 101.54n {vdd} 103n {vdd} 103.04n 0 103.5n 0 103.54n {vdd} 104.5n {vdd} 104.54n 0 105n 0
+ 105.04n {vdd} 106n {vdd} 106.04n 0 107n 0 107.04n {vdd} 107.5n {vdd} 107.54n 0 108.5n 0
+ 108.54n {vdd} 109n {vdd} 109.04n 0 109.5n 0 109.54n {vdd} 110n {vdd} 110.04n 0 111n 0
+ 111.04n {vdd} 111.5n {vdd} 111.54n 0 113.5n 0 113.54n {vdd} 114n {vdd} 114.04n 0 115n 0
+ 115.04n {vdd} 116.5n {vdd} 116.54n 0 117.5n 0 117.54n {vdd} 118n {vdd} 118.04n 0 118.5n 0
+ 118.54n {vdd} 119.5n {vdd} 119.54n 0 120n 0 120.04n {vdd} 120.5n {vdd} 120.54n 0 122n 0
+ 122.04n {vdd} 122.5n {vdd} 122.54n 0 124n 0 124.04n {vdd} 125n {vdd} 125.04n 0 126n 0
+ 126.04n {vdd} 127n {vdd} 127.04n 0 127.5n 0 127.54n {vdd} 128n {vdd} 128.04n 0 128.5n 0
+ 128.54n {vdd} 129n {vdd} 129.04n 0 129.5n 0 129.54n {vdd} 130n {vdd} 130.04n 0 133.5n 0
+ 133.54n {vdd} 136.5n {vdd} 136.54n 0 137n 0 137.04n {vdd} 139.5n {vdd} 139.54n 0 140.5n 0
+ 140.54n {vdd} 142.5n {vdd} 142.54n 0 143n 0 143.04n {vdd} 143.5n {vdd} 143.54n 0 144n 0
+ 144.04n {vdd} 145.5n {vdd} 145.54n 0 147.5n 0 147.54n {vdd} 148.5n {vdd} 148.54n 0 149n 0
+ 149.04n {vdd} 150.5n {vdd} 150.54n 0 151n 0 151.04n {vdd} 151.5n {vdd} 151.54n 0 152.5n 0
+ 152.54n {vdd} 153.5n {vdd} 153.54n 0 155n 0 155.04n {vdd} 155.5n {vdd} 155.54n 0 156n 0
+ 156.04n {vdd} 156.5n {vdd} 156.54n 0 157n 0 157.04n {vdd} 158n {vdd} 158.04n 0 160.5n 0
+ 160.54n {vdd} 161n {vdd} 161.04n 0 161.5n 0 161.54n {vdd} 163.5n {vdd} 163.54n 0 165n 0
+ 165.04n {vdd} 166.5n {vdd} 166.54n 0 167n 0 167.04n {vdd} 168n {vdd} 168.04n 0 168.5n 0
+ 168.54n {vdd} 169.5n {vdd} 169.54n 0 170.5n 0 170.54n {vdd} 171n {vdd} 171.04n 0 172n 0
+ 172.04n {vdd} 172.5n {vdd} 172.54n 0 173n 0 173.04n {vdd} 173.5n {vdd} 173.54n 0 174.5n 0
+ 174.54n {vdd} 175n {vdd} 175.04n 0 177n 0 177.04n {vdd} 177.5n {vdd} 177.54n 0 178.5n 0
+ 178.54n {vdd} 180n {vdd} 180.04n 0 181n 0 181.04n {vdd} 181.5n {vdd} 181.54n 0 182n 0
+ 182.04n {vdd} 183n {vdd} 183.04n 0 183.5n 0 183.54n {vdd} 184n {vdd} 184.04n 0 185.5n 0
+ 185.54n {vdd} 186n {vdd} 186.04n 0 187.5n 0 187.54n {vdd} 188.5n {vdd} 188.54n 0 189.5n 0
+ 189.54n {vdd} 190.5n {vdd} 190.54n 0 191n 0 191.04n {vdd} 191.5n {vdd} 191.54n 0 192n 0
+ 192.04n {vdd} 192.5n {vdd} 192.54n 0 193n 0 193.04n {vdd} 193.5n {vdd} 193.54n 0 197n 0
+ 197.04n {vdd} 200n {vdd} 200.04n 0 200.5n 0 200.54n {vdd} 203n {vdd} 203.04n 0 204n 0
+ 204.04n {vdd} 206n {vdd} 206.04n 0 206.5n 0 206.54n {vdd} 207n {vdd} 207.04n 0 207.5n 0
+ 207.54n {vdd} 209n {vdd} 209.04n 0 211n 0 211.04n {vdd} 212n {vdd} 212.04n 0 212.5n 0
+ 212.54n {vdd} 214n {vdd} 214.04n 0 214.5n 0 214.54n {vdd} 215n {vdd} 215.04n 0 216n 0
+ 216.04n {vdd} 217n {vdd} 217.04n 0 218.5n 0 218.54n {vdd} 219n {vdd} 219.04n 0 219.5n 0
+ 219.54n {vdd} 220n {vdd} 220.04n 0 220.5n 0 220.54n {vdd} 221.5n {vdd} 221.54n 0 224n 0
+ 224.04n {vdd} 224.5n {vdd} 224.54n 0 225n 0 225.04n {vdd} 227n {vdd} 227.04n 0 228.5n 0
+ 228.54n {vdd} 230n {vdd} 230.04n 0 230.5n 0 230.54n {vdd} 231.5n {vdd} 231.54n 0 232n 0
+ 232.04n {vdd} 233n {vdd} 233.04n 0 234n 0 234.04n {vdd} 234.5n {vdd} 234.54n 0 235.5n 0
+ 235.54n {vdd} 236n {vdd} 236.04n 0 236.5n 0 236.54n {vdd} 237n {vdd} 237.04n 0 238n 0
+ 238.04n {vdd} 238.5n {vdd} 238.54n 0 240.5n 0 240.54n {vdd} 241n {vdd} 241.04n 0 242n 0
+ 242.04n {vdd} 243.5n {vdd} 243.54n 0 244.5n 0 244.54n {vdd} 245n {vdd} 245.04n 0 245.5n 0
+ 245.54n {vdd} 246.5n {vdd} 246.54n 0 247n 0 247.04n {vdd} 247.5n {vdd} 247.54n 0 249n 0
+ 249.04n {vdd} 249.5n {vdd} 249.54n 0 251n 0 251.04n {vdd} 252n {vdd} 252.04n 0 253n 0
+ 253.04n {vdd} 254n {vdd} 254.04n 0 254.5n 0 254.54n {vdd} 255n {vdd} 255.04n 0 255.5n 0
+ 255.54n {vdd} 256n {vdd} 256.04n 0 256.5n 0 256.54n {vdd} 257n {vdd} 257.04n 0 260.5n 0
+ 260.54n {vdd} 263.5n {vdd} 263.54n 0 264n 0 264.04n {vdd} 266.5n {vdd} 266.54n 0 267.5n 0
+ 267.54n {vdd} 269.5n {vdd} 269.54n 0 270n 0 270.04n {vdd} 270.5n {vdd} 270.54n 0 271n 0
+ 271.04n {vdd} 272.5n {vdd} 272.54n 0 274.5n 0 274.54n {vdd} 275.5n {vdd} 275.54n 0 276n 0
+ 276.04n {vdd} 277.5n {vdd} 277.54n 0 278n 0 278.04n {vdd} 278.5n {vdd} 278.54n 0 279.5n 0
+ 279.54n {vdd} 280.5n {vdd} 280.54n 0 282n 0 282.04n {vdd} 282.5n {vdd} 282.54n 0 283n 0
+ 283.04n {vdd} 283.5n {vdd} 283.54n 0 284n 0 284.04n {vdd} 285n {vdd} 285.04n 0 287.5n 0
+ 287.54n {vdd} 288n {vdd} 288.04n 0 288.5n 0 288.54n {vdd} 290.5n {vdd} 290.54n 0 292n 0
+ 292.04n {vdd} 293.5n {vdd} 293.54n 0 294n 0 294.04n {vdd} 295n {vdd} 295.04n 0 295.5n 0
+ 295.54n {vdd} 296.5n {vdd} 296.54n 0 297.5n 0 297.54n {vdd} 298n {vdd} 298.04n 0 299n 0
+ 299.04n {vdd} 299.5n {vdd} 299.54n 0 300n 0 300.04n {vdd} 300.5n {vdd} 300.54n 0 301.5n 0
+ 301.54n {vdd} 302n {vdd} 302.04n 0 304n 0 304.04n {vdd} 304.5n {vdd} 304.54n 0 305.5n 0
+ 305.54n {vdd} 307n {vdd} 307.04n 0 308n 0 308.04n {vdd} 308.5n {vdd} 308.54n 0 309n 0
+ 309.04n {vdd} 310n {vdd} 310.04n 0 310.5n 0 310.54n {vdd} 311n {vdd} 311.04n 0 312.5n 0
+ 312.54n {vdd} 313n {vdd} 313.04n 0 314.5n 0 314.54n {vdd} 315.5n {vdd} 315.54n 0 316.5n 0
+ 316.54n {vdd} 317.5n {vdd} 317.54n 0 318n 0 318.04n {vdd} 318.5n {vdd} 318.54n 0 319n 0
+ 319.04n {vdd} 319.5n {vdd} 319.54n 0 320n 0 320.04n {vdd} 320.5n {vdd} 320.54n 0 324n 0
+ 324.04n {vdd} 327n {vdd} 327.04n 0 327.5n 0 327.54n {vdd} 330n {vdd} 330.04n 0 331n 0
+ 331.04n {vdd} 333n {vdd} 333.04n 0 333.5n 0 333.54n {vdd} 334n {vdd} 334.04n 0 334.5n 0
+ 334.54n {vdd} 336n {vdd} 336.04n 0 338n 0 338.04n {vdd} 339n {vdd} 339.04n 0 339.5n 0
+ 339.54n {vdd} 341n {vdd} 341.04n 0 341.5n 0 341.54n {vdd} 342n {vdd} 342.04n 0 343n 0
+ 343.04n {vdd} 344n {vdd} 344.04n 0 345.5n 0 345.54n {vdd} 346n {vdd} 346.04n 0 346.5n 0
+ 346.54n {vdd} 347n {vdd} 347.04n 0 347.5n 0 347.54n {vdd} 348.5n {vdd} 348.54n 0 351n 0
+ 351.04n {vdd} 351.5n {vdd} 351.54n 0 352n 0 352.04n {vdd} 354n {vdd} 354.04n 0 355.5n 0
+ 355.54n {vdd} 357n {vdd} 357.04n 0 357.5n 0 357.54n {vdd} 358.5n {vdd} 358.54n 0 359n 0
+ 359.04n {vdd} 360n {vdd} 360.04n 0 361n 0 361.04n {vdd} 361.5n {vdd} 361.54n 0 362.5n 0
+ 362.54n {vdd} 363n {vdd} 363.04n 0 363.5n 0 363.54n {vdd} 364n {vdd} 364.04n 0 365n 0
+ 365.04n {vdd} 365.5n {vdd} 365.54n 0 367.5n 0 367.54n {vdd} 368n {vdd} 368.04n 0 369n 0
+ 369.04n {vdd} 370.5n {vdd} 370.54n 0 371.5n 0 371.54n {vdd} 372n {vdd} 372.04n 0 372.5n 0
+ 372.54n {vdd} 373.5n {vdd} 373.54n 0 374n 0 374.04n {vdd} 374.5n {vdd} 374.54n 0 376n 0
+ 376.04n {vdd} 376.5n {vdd} 376.54n 0 378n 0 378.04n {vdd} 379n {vdd} 379.04n 0 380n 0
+ 380.04n {vdd} 381n {vdd} 381.04n 0 381.5n 0 381.54n {vdd} 382n {vdd} 382.04n 0 382.5n 0
+ 382.54n {vdd} 383n {vdd} 383.04n 0 383.5n 0 383.54n {vdd} 384n {vdd} 384.04n 0 387.5n 0
+ 387.54n {vdd} 390.5n {vdd} 390.54n 0 391n 0 391.04n {vdd} 393.5n {vdd} 393.54n 0 394.5n 0
+ 394.54n {vdd} 396.5n {vdd} 396.54n 0 397n 0 397.04n {vdd} 397.5n {vdd} 397.54n 0 398n 0
+ 398.04n {vdd} 399.5n {vdd} 399.54n 0 401.5n 0 401.54n {vdd} 402.5n {vdd} 402.54n 0 403n 0
+ 403.04n {vdd} 404.5n {vdd} 404.54n 0 405n 0 405.04n {vdd} 405.5n {vdd} 405.54n 0 406.5n 0
+ 406.54n {vdd} 407.5n {vdd} 407.54n 0 409n 0 409.04n {vdd} 409.5n {vdd} 409.54n 0 410n 0
+ 410.04n {vdd} 410.5n {vdd} 410.54n 0 411n 0 411.04n {vdd} 412n {vdd} 412.04n 0 414.5n 0
+ 414.54n {vdd} 415n {vdd} 415.04n 0 415.5n 0 415.54n {vdd} 417.5n {vdd} 417.54n 0 419n 0
+ 419.04n {vdd} 420.5n {vdd} 420.54n 0 421n 0 421.04n {vdd} 422n {vdd} 422.04n 0 422.5n 0
+ 422.54n {vdd} 423.5n {vdd} 423.54n 0 424.5n 0 424.54n {vdd} 425n {vdd} 425.04n 0 426n 0
+ 426.04n {vdd} 426.5n {vdd} 426.54n 0 427n 0 427.04n {vdd} 427.5n {vdd} 427.54n 0 428.5n 0
+ 428.54n {vdd} 429n {vdd} 429.04n 0 431n 0 431.04n {vdd} 431.5n {vdd} 431.54n 0 432.5n 0
+ 432.54n {vdd} 434n {vdd} 434.04n 0 435n 0 435.04n {vdd} 435.5n {vdd} 435.54n 0 436n 0
+ 436.04n {vdd} 437n {vdd} 437.04n 0 437.5n 0 437.54n {vdd} 438n {vdd} 438.04n 0 439.5n 0
+ 439.54n {vdd} 440n {vdd} 440.04n 0 441.5n 0 441.54n {vdd} 442.5n {vdd} 442.54n 0 443.5n 0
+ 443.54n {vdd} 444.5n {vdd} 444.54n 0 445n 0 445.04n {vdd} 445.5n {vdd} 445.54n 0 446n 0
+ 446.04n {vdd} 446.5n {vdd} 446.54n 0 447n 0 447.04n {vdd} 447.5n {vdd} 447.54n 0 451n 0
+ 451.04n {vdd} 454n {vdd} 454.04n 0 454.5n 0 454.54n {vdd})
rn2 n2src n2in 150
xn2inv n2in 0 0 vdd vdd n2d sky130_fd_sc_hd__inv_2
xn2drv n2d vdd ntx2 vdd 0 tx_driver
xn2tia nrx2 n2out vdd vdd 0 rx_tia
cn2 n2out 0 140f

.control
tran 5p 455.5n 0 10p
linearize din padtx padrx out ref i(vdrv) i(vtia) i(vref)
set wr_singlescale
set wr_vecnames
shell mkdir -p ../build
wrdata ../build/pair_prbs.txt din padtx padrx out ref i(vdrv) i(vtia) i(vref)
.endc
.end
