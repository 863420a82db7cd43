/* Test input: a Liberty library whose cell group is not closed */
library (small) {
  cell (cellx) {
    area : 2.5;
}
