/* receiver_ff.lib  Pin capacitances in fF, one good pin and two bad */
library ("receiver_ff") {
    capacitive_load_unit (1.0, "ff");
    cell ("tiny_receiver") {
        pin ("A") {
            direction : "input";
            capacitance : 2.5;
        }
        pin ("B") {
            direction : "input";
            capacitance : -1.0;
        }
        pin ("C") {
            direction : "input";
        }
    }
}
