/* pin attributes for the pin form of scripts/liberty_point.py: B's fall_capacitance is given twice and Y's
   capacitance is no number */
library (pins) {
    capacitive_load_unit (1, "pf");
    cell ("C2_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.0020552;
            rise_capacitance : 0.0022522;
            fall_capacitance : 0.0018581;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0019000;
            fall_capacitance : 0.0019000;
            fall_capacitance : 0.0019000;
        }
        pin ("Y") {
            direction : output;
            capacitance : 0.00x3;
        }
    }
}
