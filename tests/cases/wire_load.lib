/* wire_load.lib   reduced Liberty header for the wire-load tests */
library ("reduced") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    wire_load("Small") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
      fanout_length( 3, 48.4862);
      fanout_length( 4, 64.0974);
      fanout_length( 5, 86.2649);
      fanout_length( 6, 84.2649);
    }
    wire_load("Large") {
      capacitance : 1.42e-04;
      slope : 9.0;
      fanout_length( 1, 50.0);
    }
    default_wire_load : "Small" ;
}
