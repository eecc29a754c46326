* Trim pins at the code given by params b4..b0 (0 or 1), pd at param pd_level
vtrim4 st4 0 {b4*vdd}
vtrim3 st3 0 {b3*vdd}
vtrim2 st2 0 {b2*vdd}
vtrim1 st1 0 {b1*vdd}
vtrim0 st0 0 {b0*vdd}
xdrive4 st4 trim4 vdd 0 pin_driver
xdrive3 st3 trim3 vdd 0 pin_driver
xdrive2 st2 trim2 vdd 0 pin_driver
xdrive1 st1 trim1 vdd 0 pin_driver
xdrive0 st0 trim0 vdd 0 pin_driver
