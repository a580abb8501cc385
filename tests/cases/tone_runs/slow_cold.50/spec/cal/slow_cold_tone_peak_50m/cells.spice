* The cells of bench cal
* gain_core, extracted by Magic
