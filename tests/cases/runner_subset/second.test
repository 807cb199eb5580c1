# Runner case tests

package require tcltest
namespace import ::tcltest::*

test runner-2.1 {a test that fails} -body {
    expr {2 + 2}
} -result 5

cleanupTests
