library ("two_cells") {
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    nom_voltage : 1.5000000000;
    cell ("test_nand") {
        leakage_power () {
            value : 10.000000000;
            when : "A&B";
        }
        leakage_power () {
            value : 2.0000000000;
            when : "!A&!B";
        }
        area : 3.7536000000;
        cell_leakage_power : 6.0000000000;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("test_tie") {
        area : 3.7536000000;
        cell_leakage_power : 3.0000000000;
    }
}
