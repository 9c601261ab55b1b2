/* a library group whose cell group is never closed */
library ("re12__tt_025C_1v80") {
    nom_voltage : 1.8;
    cell ("re12_inv_1") {
        area : 5.6304;
}
