# Runner case tests

package require tcltest
namespace import ::tcltest::*

test runner-1.1 {a test that passes} -body {
    expr {1 + 1}
} -result 2

test runner-1.2 {a listed test whose cleanup fails} -body {
    expr {1 + 1}
} -cleanup {
    error "no cleanup"
} -result 3

test runner-1.3 {a listed test whose setup fails} -setup {
    error "no setup"
} -body {
    expr {1 + 1}
} -result 3

cleanupTests
