* Ambient-light cancellation pins held low through the pin drivers
valcen salcen 0 0
xdrivealcen salcen alc_en vdd 0 pin_driver
valctrack salctrack 0 0
xdrivealctrack salctrack alc_track vdd 0 pin_driver
