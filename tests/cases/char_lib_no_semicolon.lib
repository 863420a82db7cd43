/* Test input: a Liberty library with an attribute that does not end with a semicolon */
library (small) {
  cell (cellx) {
    area : 2.5
    pin (A) {
      direction : input;
    }
  }
}
