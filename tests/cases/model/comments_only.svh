// Figures table with comments alone
// No corner has figures here.
