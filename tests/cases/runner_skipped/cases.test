# Runner case tests

package require tcltest
namespace import ::tcltest::*

test runner-1.1 {a test that passes} -body {
    expr {1 + 1}
} -result 2

test runner-1.2 {a test with an unmet constraint} -constraints missingTool -body {
    expr {1 + 1}
} -result 2

test runner-1.3 {a test that skips itself} -body {
    tcltest::Skip "no tool"
} -result 2

cleanupTests
