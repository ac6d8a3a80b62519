; a column that must lie both left and right of the gate
(declare-const x Int)
(assert (> x 5))
(assert (< x 3))
(check-sat)
(get-info :reason-unknown)
(get-model)
