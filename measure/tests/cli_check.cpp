#include <poll.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

struct Expected {
    double value;
    double tolerance;
};

struct Outcome {
    int status = -1;
    std::string out;
    std::string error;
};

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

Outcome run(const std::vector<std::string>& command)
{
    int out_pipe[2], error_pipe[2];
    if (pipe(out_pipe) != 0 || pipe(error_pipe) != 0) {
        std::perror("pipe");
        std::exit(1);
    }

    const pid_t child = fork();
    if (child == 0) {
        dup2(out_pipe[1], STDOUT_FILENO);
        dup2(error_pipe[1], STDERR_FILENO);
        close(out_pipe[0]);
        close(out_pipe[1]);
        close(error_pipe[0]);
        close(error_pipe[1]);
        std::vector<char*> arguments;
        for (const std::string& word : command)
            arguments.push_back(const_cast<char*>(word.c_str()));
        arguments.push_back(nullptr);
        execv(arguments.front(), arguments.data());
        std::perror("execv");
        _exit(127);
    }
    close(out_pipe[1]);
    close(error_pipe[1]);

    // Both pipes are drained together so that neither can fill and stall the child.
    Outcome outcome;
    pollfd streams[2] = {{out_pipe[0], POLLIN, 0}, {error_pipe[0], POLLIN, 0}};
    std::string* texts[2] = {&outcome.out, &outcome.error};
    int open_streams = 2;
    while (open_streams > 0) {
        if (poll(streams, 2, -1) < 0) {
            if (errno == EINTR)
                continue;
            std::perror("poll");
            std::exit(1);
        }
        for (int i = 0; i < 2; ++i) {
            if (streams[i].fd < 0 || streams[i].revents == 0)
                continue;
            char buffer[4096];
            const ssize_t count = read(streams[i].fd, buffer, sizeof buffer);
            if (count > 0) {
                texts[i]->append(buffer, static_cast<std::size_t>(count));
            } else {
                close(streams[i].fd);
                streams[i].fd = -1;
                --open_streams;
            }
        }
    }

    int status = 0;
    waitpid(child, &status, 0);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
    return outcome;
}

}  // namespace

int main(int argc, char** argv)
{
    int expected_status = 0;
    std::map<std::string, Expected> figures;
    std::vector<std::string> fragments;
    std::vector<std::string> command;

    // ARGUMENTS
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word == "--") {
            command.assign(argv + i + 1, argv + argc);
            break;
        }
        if (i + 1 == argc) {
            std::cerr << "cli_check: " << word << " needs a value\n";
            return 1;
        }
        const std::string value = argv[++i];
        if (word == "--status") {
            expected_status = std::stoi(value);
        } else if (word == "--figure") {
            // name=value:tolerance
            const auto equals = value.find('=');
            const auto colon = value.find(':');
            if (equals == std::string::npos || colon == std::string::npos || colon < equals) {
                std::cerr << "cli_check: bad figure '" << value << "'\n";
                return 1;
            }
            figures[value.substr(0, equals)] = {std::stod(value.substr(equals + 1, colon - equals - 1)),
                                                std::stod(value.substr(colon + 1))};
        } else if (word == "--message") {
            fragments.push_back(value);
        } else {
            std::cerr << "cli_check: unknown option " << word << "\n";
            return 1;
        }
    }
    if (command.empty()) {
        std::cerr << "cli_check: no command after --\n";
        return 1;
    }

    const Outcome outcome = run(command);
    std::cout << "stdout:\n" << outcome.out << "stderr:\n" << outcome.error << "status: " << outcome.status << "\n";

    std::vector<std::string> problems;
    if (outcome.status != expected_status)
        problems.push_back("exit status " + std::to_string(outcome.status) + ", expected "
                           + std::to_string(expected_status));

    // FIGURES
    const std::regex figure_line(R"(([a-z][a-z0-9_]*) = (-?[0-9]+(\.[0-9]+)?))");
    std::map<std::string, double> printed;
    for (const std::string& line : lines_of(outcome.out)) {
        std::smatch match;
        if (!std::regex_match(line, match, figure_line)) {
            problems.push_back("stdout line is not 'name = number': " + line);
            continue;
        }
        if (printed.count(match[1]))
            problems.push_back("figure printed twice: " + match[1].str());
        printed[match[1]] = std::stod(match[2]);
    }
    for (const auto& [name, expected] : figures) {
        const auto found = printed.find(name);
        if (found == printed.end())
            problems.push_back("figure missing: " + name);
        else if (!(std::abs(found->second - expected.value) <= expected.tolerance))
            problems.push_back(name + " = " + std::to_string(found->second) + ", expected "
                               + std::to_string(expected.value) + " within " + std::to_string(expected.tolerance));
    }
    for (const auto& [name, value] : printed) {
        if (!figures.count(name))
            problems.push_back("unexpected figure: " + name);
    }

    // ERROR LINE
    if (expected_status != 0) {
        const auto error_lines = lines_of(outcome.error);
        if (error_lines.size() != 1 || error_lines.front().rfind("nepmeasure: ", 0) != 0)
            problems.push_back("stderr is not one 'nepmeasure: ' line");
        for (const std::string& fragment : fragments) {
            if (outcome.error.find(fragment) == std::string::npos)
                problems.push_back("stderr lacks '" + fragment + "'");
        }
    } else if (!outcome.error.empty()) {
        problems.push_back("stderr is not empty");
    }

    for (const std::string& problem : problems)
        std::cout << "FAIL: " << problem << "\n";
    return problems.empty() ? 0 : 1;
}
